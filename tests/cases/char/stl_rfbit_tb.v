// Testbench of the stl_rfbit_x1 model: BL floats while RE is 0 and shows the stored bit while RE is 1
`timescale 1ns/1ps
module stl_rfbit_tb;
  reg D, GN, RE;
  wire BL;

  stl_rfbit_x1 dut (.D(D), .GN(GN), .RE(RE), .BL(BL));

  initial begin
    // Write 1 with the read off, then read it
    D = 1; GN = 0; RE = 0;
    #5 $display("step open-read-off BL=%b", BL);
    RE = 1;
    #5 $display("step open-read-on BL=%b", BL);

    // Close, move D, read and float again
    GN = 1;
    #5 D = 0;
    #5 $display("step closed-read-on BL=%b", BL);
    RE = 0;
    #5 $display("step closed-read-off BL=%b", BL);

    // Write 0 through a low pulse on GN
    GN = 0;
    #5 GN = 1;
    #5 D = 1;
    #5 RE = 1;
    #5 $display("step written-zero BL=%b", BL);
    $finish;
  end
endmodule
