************************************************************************
* Library Name: stilra
* Cell Name:    stl_lslat_d1
* View Name:    schematic
************************************************************************

.SUBCKT stl_lslat_d1 D EN Q VDD VSS
*.PININFO D:I EN:I Q:O VDD:B VSS:B
MPE1 ne6 EN VDD VDD sg13_lv_pmos m=1 w=150.00n l=6.00u ng=1
MNE1 enb1 EN VSS VSS sg13_lv_nmos m=1 w=5.10u l=130.00n ng=3
MNE0 VDD VDD ne6 VSS sg13_lv_nmos m=1 w=3.00u l=200.00n ng=3
MPER enb1 EN ne6 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MPE2 enh enb1 VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MNE2 enh enb1 VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MPE3 enhb enh VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNE3 enhb enh VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPD1 nd6 D VDD VDD sg13_lv_pmos m=1 w=150.00n l=6.00u ng=1
MND0 VDD VDD nd6 VSS sg13_lv_nmos m=1 w=3.00u l=200.00n ng=3
MPDR pu D nd6 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MPDG m enhb pu VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNDG m enh pd VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MND1 pd D VSS VSS sg13_lv_nmos m=1 w=5.10u l=130.00n ng=3
MPF mb m VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNF mb m VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPK1 pk mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPK2 m enh pk VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNK2 m enhb nk VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNK1 nk mb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPB mq mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNB mq mb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPQ Q mq VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNQ Q mq VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
