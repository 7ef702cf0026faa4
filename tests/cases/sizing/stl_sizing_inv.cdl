* Inverter stand-in for the sizing benches, for hand-checked figures
.SUBCKT stl_sizing_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
BUP VDD Y I=v(A)<0.25 ? (v(VDD)-v(Y))/2e4 : 0
BDN Y VSS I=v(A)>0.25 ? v(Y)/1e4 : 0
CY Y VSS 10f
RSUPPLY VDD VSS 120k
RINPUT VDD A 100k
.ENDS
