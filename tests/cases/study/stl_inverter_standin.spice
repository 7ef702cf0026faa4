* Inverter stand-in for the study benches: 2 kohm up and 1 kohm down into 10 fF of its own, no standing
* current, so its delays and energy are known by hand
.subckt stl_lsup_x1 A Y VDD VSS
BUP VDD Y I=v(A)<0.25 ? (v(VDD)-v(Y))/2e3 : 0
BDN Y VSS I=v(A)>0.25 ? v(Y)/1e3 : 0
CY Y VSS 10f
.ends
