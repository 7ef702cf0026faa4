* stl_lsup_x1 delay, energy and energy-delay product at one load and swing
* A rises to VIN at 1 ns and falls at 21 ns; each level is held 20 ns with cload on Y
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vin} 1n 50p 50p 20n 40n)
X1 a y vdd 0 stl_lsup_x1
CL y 0 {cload}
.control
tran 10p 41n 0 0.2n

* Read Y at the end of each hold and a quarter hold earlier
meas tran low_early find v(y) at=16n
meas tran low_end find v(y) at=20.9n
meas tran high_early find v(y) at=36n
meas tran high_end find v(y) at=40.9n
let supply = v(vdd)[0]
let low_worst = max(abs(low_early), abs(low_end))
let high_worst = min(high_early, high_end)
let switched = (low_worst lt 0.1 * supply) and (high_worst gt 0.9 * supply)

* Energy: VDD charge in each 19.9 ns window less the current settled at its end
meas tran q_rise integ i(vdd) from=1n to=20.9n
meas tran q_fall integ i(vdd) from=21n to=40.9n
meas tran i_vin avg i(vdd) from=18.9n to=20.9n
meas tran i_zero avg i(vdd) from=38.9n to=40.9n
let energy_fj = 1e15 * supply * ((i_vin * 19.9e-9 - q_rise) + (i_zero * 19.9e-9 - q_fall)) / 2
print switched energy_fj

* Delay from 50 % of VIN to 50 % of VDD where Y swings, and -1 where it does not
if switched
  meas tran a_top max v(a)
  let half_in = a_top / 2
  let half_dd = supply / 2
  meas tran fall_s trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_dd fall=1
  meas tran rise_s trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_dd rise=1
  let delay_ps = 1e12 * (fall_s + rise_s) / 2
  let edp_fj_ns = energy_fj * delay_ps / 1000
else
  let delay_ps = -1
  let edp_fj_ns = -1
end
print delay_ps edp_fj_ns
.endc
.end
