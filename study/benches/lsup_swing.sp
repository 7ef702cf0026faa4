* stl_lsup_x1 full swing from a low-swing input
* A rises to VIN and falls back, each level held 20 ns, with 950 fF on Y
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vin} 1n 50p 50p 20n 40n)
X1 a y vdd 0 stl_lsup_x1
CL y 0 950f
.control
tran 10p 42n 0 0.5n
meas tran y_after_rise find v(y) at=21n
meas tran y_after_fall find v(y) at=41n
let supply = v(vdd)[0]
let low_pct = 100 * abs(y_after_rise) / supply
let high_pct = 100 * y_after_fall / supply
print low_pct high_pct
.endc
.end
