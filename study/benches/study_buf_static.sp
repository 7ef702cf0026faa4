* sg13g2_buf_2 supply current with A held
* A rises to VIN at 10 ns and falls to 0 at 1 us; each current is read over the last 100 ns of its hold
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 10n 0 10.05n {vin} 1u {vin} 1.00005u 0)
X1 y a vdd 0 sg13g2_buf_2
CL y 0 50f
.control
tran 100p 3u 0 10n
meas tran high_a avg i(vdd) from=0.9u to=1u
meas tran low_a avg i(vdd) from=2.9u to=3u
let high_na = -1e9 * high_a
let low_na = -1e9 * low_a
print high_na low_na
.endc
.end
