* Resistor stand-in for a cell's standing current, for a hand-checked leakage figure
.subckt stl_bleed A Y VDD VSS
R1 VDD VSS 1.2meg
R2 A Y 1k
C1 Y VSS 1f
.ends
