************************************************************************
* Library Name: stilra
* Cell Name:    stl_lsup_paper
* View Name:    schematic
************************************************************************

.SUBCKT stl_lsup_paper A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 1 A VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.50u ng=1
MN1 1 A VSS VSS sg13_lv_nmos m=1 w=7.20u l=130.00n ng=8
MN0 VDD VDD 5 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MP0 5 11 VDD VDD sg13_lv_pmos m=1 w=150.00n l=4.00u ng=1
MP2 2 A 5 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=2
MN2 2 bias2 1 VSS sg13_lv_nmos m=1 w=1.70u l=130.00n ng=2
MND0 VDD VDD bias2 VSS sg13_lv_nmos m=1 w=150.00n l=1.00u ng=1
MND1 bias2 bias2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=4.00u ng=1
MP3 11 2 VDD VDD sg13_lv_pmos m=1 w=150.00n l=2.00u ng=1
MN3 11 2 VSS VSS sg13_lv_nmos m=1 w=3.40u l=130.00n ng=4
MP21 21 2 VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MN21 21 bias21 11 VSS sg13_lv_nmos m=1 w=1.70u l=130.00n ng=2
MND01 VDD VDD bias21 VSS sg13_lv_nmos m=1 w=150.00n l=1.00u ng=1
MND11 bias21 bias21 VSS VSS sg13_lv_nmos m=1 w=150.00n l=4.00u ng=1
MP31 Y 21 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=4
MN31 Y 21 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
.ENDS
