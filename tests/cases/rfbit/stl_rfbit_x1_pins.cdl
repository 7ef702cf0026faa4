* stl_rfbit_x1 with GN named G
.SUBCKT stl_rfbit_x1 D G RE BL VDD VSS
MPG gnb G VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG gnb G VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
