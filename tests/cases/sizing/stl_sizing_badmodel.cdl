* Stand-in whose device model the kit does not have, which the CDL reader refuses
.SUBCKT stl_sizing_badmodel A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos_none m=1 w=1.00u l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
