************************************************************************
* Library Name: stilra
* Cell Name:    stl_lsup_x1
* View Name:    schematic
************************************************************************

.SUBCKT stl_lsup_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 1 A VDD VDD sg13_lv_pmos m=1 w=150.00n l=4.00u ng=1
MN1 1 A VSS VSS sg13_lv_nmos m=1 w=5.10u l=130.00n ng=3
MN0 VDD VDD 5 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP2 1 A 5 VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP21 21 1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN21 21 1 VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP31 Y 21 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
MN31 Y 21 VSS VSS sg13_lv_nmos m=1 w=1.485u l=130.00n ng=3
.ENDS
