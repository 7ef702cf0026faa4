* Stand-in for stl_lsup_x1 whose supply current is known by hand: 1 uA through R1 and 1 uA per volt on A
.subckt stl_lsup_x1 A Y VDD VSS
R1 VDD VSS 1.2meg
G1 VDD VSS A VSS 1u
R2 A Y 1meg
.ends
