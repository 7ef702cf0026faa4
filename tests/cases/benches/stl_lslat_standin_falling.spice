* Stand-in for stl_lslat_x1 whose supply current falls as D rises: 1 uA through R1, 1 uA per volt on EN and
* -0.2 uA per volt on D
.subckt stl_lslat_x1 D EN Q VDD VSS
R1 VDD VSS 1.2meg
G1 VDD VSS EN VSS 1u
G2 VDD VSS D VSS -0.2u
R2 D Q 1meg
.ends
