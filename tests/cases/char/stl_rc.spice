* RC stand-in for a cell, for hand-checked characteriser figures
.subckt stl_rc A Y VDD VSS
R1 A Y 10k
C1 Y VSS 10f
.ends
