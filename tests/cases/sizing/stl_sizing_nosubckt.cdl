* Stand-in that calls a subcircuit the deck does not hold
.SUBCKT stl_sizing_nosubckt A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XU1 Y A VDD VSS stl_none
.ENDS
