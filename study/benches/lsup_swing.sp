* stl_lsup_x1 full swing from a low-swing input
* A rises to VIN and falls back, each level held 20 ns, with 50 fF and 950 fF on Y
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vin} 1n 50p 50p 20n 40n)
XLIGHT a ylight vdd 0 stl_lsup_x1
XHEAVY a yheavy vdd 0 stl_lsup_x1
CLIGHT ylight 0 50f
CHEAVY yheavy 0 950f
.control
tran 10p 42n 0 0.5n

* Read Y at the end of each hold and a quarter hold earlier
meas tran light_low_early find v(ylight) at=16n
meas tran light_low_end find v(ylight) at=21n
meas tran heavy_low_early find v(yheavy) at=16n
meas tran heavy_low_end find v(yheavy) at=21n
meas tran light_high_early find v(ylight) at=36n
meas tran light_high_end find v(ylight) at=41n
meas tran heavy_high_early find v(yheavy) at=36n
meas tran heavy_high_end find v(yheavy) at=41n

* Keep the worse load and time
let supply = v(vdd)[0]
let low_worst = max(max(abs(light_low_early), abs(light_low_end)), max(abs(heavy_low_early), abs(heavy_low_end)))
let high_worst = min(min(light_high_early, light_high_end), min(heavy_high_early, heavy_high_end))
let low_pct = 100 * low_worst / supply
let high_pct = 100 * high_worst / supply

* Delay at 950 fF, 50 % of VIN to 50 % of VDD
meas tran a_top max v(a)
let half_in = a_top / 2
let half_dd = supply / 2
meas tran fall_s trig v(a) val=$&half_in rise=1 targ v(yheavy) val=$&half_dd fall=1
meas tran rise_s trig v(a) val=$&half_in fall=1 targ v(yheavy) val=$&half_dd rise=1
let delay_ps = 1e12 * (fall_s + rise_s) / 2
print low_pct high_pct delay_ps
.endc
.end
