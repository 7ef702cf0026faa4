* stl_lslat_x1 capture and retention
* After storing 1, four captures follow (1 over 1, 0 over 1, 0 over 0, 1 over 0). EN is high for 40 ns in each,
* then D toggles between 0 and VIN every 50 ns for 980 ns while EN is 0. Q drives 20 fF.
.param block=1050n
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 2n 0 2.05n {vin} 42n {vin} 42.05n 0
+ 55n 0 55.05n {vin} 95n {vin} 95.05n 0
+ 1105n 0 1105.05n {vin} 1145n {vin} 1145.05n 0
+ 2155n 0 2155.05n {vin} 2195n {vin} 2195.05n 0
+ 3205n 0 3205.05n {vin} 3245n {vin} 3245.05n 0)

* D is the captured value, or the toggling source while sel is 1
VC dc 0 PWL(0 {vin} 1100n {vin} 1100.05n 0 3200n 0 3200.05n {vin})
VT dt 0 PULSE(0 {vin} 0 50p 50p 49.95n 100n)
VS sel 0 PWL(0 0 115n 0 115.05n 1 1095n 1 1095.05n 0
+ 1165n 0 1165.05n 1 2145n 1 2145.05n 0
+ 2215n 0 2215.05n 1 3195n 1 3195.05n 0
+ 3265n 0 3265.05n 1 4245n 1 4245.05n 0)
BD d 0 V = v(dc) + v(sel) * (v(dt) - v(dc))

X1 d en q vdd 0 stl_lslat_x1
CL q 0 20f
.control
tran 10p 4250n 0 5n

* Q over each hold, from 5 ns after EN falls to the end of the toggling
meas tran high1_min min v(q) from=100n to=1095n
meas tran low1_max max v(q) from=1150n to=2145n
meas tran low1_min min v(q) from=1150n to=2145n
meas tran low2_max max v(q) from=2200n to=3195n
meas tran low2_min min v(q) from=2200n to=3195n
meas tran high2_min min v(q) from=3250n to=4245n

* Keep the worse capture of each level
let supply = v(vdd)[0]
let low_worst = max(max(abs(low1_max), abs(low1_min)), max(abs(low2_max), abs(low2_min)))
let high_worst = min(high1_min, high2_min)
let low_pct = 100 * low_worst / supply
let high_pct = 100 * high_worst / supply

* EN to Q of the two captures that change Q, 50 % of VIN to 50 % of VDD
meas tran en_top max v(en)
let half_in = en_top / 2
let half_dd = supply / 2
meas tran capture_fall_s trig v(en) val=$&half_in rise=1 td=1100n targ v(q) val=$&half_dd fall=1 td=1100n
meas tran capture_rise_s trig v(en) val=$&half_in rise=1 td=3200n targ v(q) val=$&half_dd rise=1 td=3200n
let capture_ps = 1e12 * (capture_fall_s + capture_rise_s) / 2
print low_pct high_pct capture_ps
.endc
.end
