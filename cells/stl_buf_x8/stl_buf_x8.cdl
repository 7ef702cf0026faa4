************************************************************************
* Library Name: stilra
* Cell Name:    stl_buf_x8
* View Name:    schematic
************************************************************************

.SUBCKT stl_buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* Input stage: net1 = !A
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
* Output stage: X = !net1
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=8.94u l=130.00n ng=6
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=5.94u l=130.00n ng=6
.ENDS
