* stl_lslat_x1 supply current with its inputs held
* Closed with 1 stored (D at VIN, then 0), closed with 0 stored (D at 0, then VIN), then open (EN at VIN) with
* D at 0 and at VIN. Each level is held 1 us and its current read over the last 100 ns.
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 2n 0 2.05n {vin} 42n {vin} 42.05n 0
+ 2050n 0 2050.05n {vin} 2090n {vin} 2090.05n 0
+ 4100n 0 4100.05n {vin})
VD d 0 PWL(0 {vin} 1050n {vin} 1050.05n 0 3100n 0 3100.05n {vin} 4100n {vin} 4100.05n 0 5100n 0 5100.05n {vin})
X1 d en q vdd 0 stl_lslat_x1
CL q 0 20f
.control
tran 100p 6100n 0 10n
meas tran one_at_vin avg i(vdd) from=950n to=1050n
meas tran one_at_zero avg i(vdd) from=1950n to=2050n
meas tran zero_at_zero avg i(vdd) from=3000n to=3100n
meas tran zero_at_vin avg i(vdd) from=4000n to=4100n
meas tran open_at_zero avg i(vdd) from=5000n to=5100n
meas tran open_at_vin avg i(vdd) from=6000n to=6100n
meas tran q_one find v(q) at=2040n
meas tran q_zero find v(q) at=4090n
let closed_na = -1e9 * min(min(one_at_vin, one_at_zero), min(zero_at_zero, zero_at_vin))
let open_na = -1e9 * min(open_at_zero, open_at_vin)
let stored_one_pct = 100 * q_one / v(vdd)[0]
let stored_zero_pct = 100 * q_zero / v(vdd)[0]
print closed_na open_na stored_one_pct stored_zero_pct
.endc
.end
