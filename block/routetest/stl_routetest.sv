// stl_routetest: several instances of every row cell with logic, each pin on a port of its own.
// stl_tap joins in the flow, as tap, end cap and gap fill.
module stl_routetest (
  input  logic [3:0] lsup_a,     // low swing
  output logic [3:0] lsup_y,
  input  logic [3:0] lslat_d,    // low swing
  input  logic [3:0] lslat_en,   // low swing
  output logic [3:0] lslat_q,
  input  logic [3:0] rfbit_d,
  input  logic [3:0] rfbit_gn,
  input  logic [3:0] rfbit_re,
  output tri   [3:0] rfbit_bl,
  input  logic [3:0] buf_a,
  output logic [3:0] buf_x
);
  // Shift four single inputs up
  stl_lsup_x1 u_lsup0 (.A(lsup_a[0]), .Y(lsup_y[0]));
  stl_lsup_x1 u_lsup1 (.A(lsup_a[1]), .Y(lsup_y[1]));
  stl_lsup_x1 u_lsup2 (.A(lsup_a[2]), .Y(lsup_y[2]));
  stl_lsup_x1 u_lsup3 (.A(lsup_a[3]), .Y(lsup_y[3]));

  // Latch four inputs, each on its own enable
  stl_lslat_x1 u_lslat0 (.D(lslat_d[0]), .EN(lslat_en[0]), .Q(lslat_q[0]));
  stl_lslat_x1 u_lslat1 (.D(lslat_d[1]), .EN(lslat_en[1]), .Q(lslat_q[1]));
  stl_lslat_x1 u_lslat2 (.D(lslat_d[2]), .EN(lslat_en[2]), .Q(lslat_q[2]));
  stl_lslat_x1 u_lslat3 (.D(lslat_d[3]), .EN(lslat_en[3]), .Q(lslat_q[3]));

  // Store four bits, each read onto a bitline of its own
  stl_rfbit_x1 u_rfbit0 (.D(rfbit_d[0]), .GN(rfbit_gn[0]), .RE(rfbit_re[0]), .BL(rfbit_bl[0]));
  stl_rfbit_x1 u_rfbit1 (.D(rfbit_d[1]), .GN(rfbit_gn[1]), .RE(rfbit_re[1]), .BL(rfbit_bl[1]));
  stl_rfbit_x1 u_rfbit2 (.D(rfbit_d[2]), .GN(rfbit_gn[2]), .RE(rfbit_re[2]), .BL(rfbit_bl[2]));
  stl_rfbit_x1 u_rfbit3 (.D(rfbit_d[3]), .GN(rfbit_gn[3]), .RE(rfbit_re[3]), .BL(rfbit_bl[3]));

  // Buffer four lines
  stl_buf_x8 u_buf0 (.A(buf_a[0]), .X(buf_x[0]));
  stl_buf_x8 u_buf1 (.A(buf_a[1]), .X(buf_x[1]));
  stl_buf_x8 u_buf2 (.A(buf_a[2]), .X(buf_x[2]));
  stl_buf_x8 u_buf3 (.A(buf_a[3]), .X(buf_x[3]));
endmodule
