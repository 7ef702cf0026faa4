************************************************************************
* Library Name: stilra
* Cell Name:    stl_rfbit_x1
* View Name:    schematic
************************************************************************

.SUBCKT stl_rfbit_x1 D GN RE BL VDD VSS
*.PININFO D:I GN:I RE:I BL:O VDD:B VSS:B
* Write enable: gnb = !GN
MPG gnb GN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNG gnb GN VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* Input stage, on while GN is 0: m = !D, clocks on the supply side
MPD1 m D pd VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPD2 pd GN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MND2 nd gnb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MND1 m D nd VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* Storage: q = !m, with the clocked feedback on while GN is 1, clocks on the supply side
MPF q m VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNF q m VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPK1 m q pk VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPK2 pk gnb VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNK2 nk GN VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNK1 m q nk VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* Read enable: reb = !RE
MPR reb RE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNR reb RE VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* Three-state inverter from m, on while RE is 1: BL = !m = Q
MPT1 pt m VDD VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=1
MPT2 BL reb pt VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=1
MNT2 BL RE nt VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNT1 nt m VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
