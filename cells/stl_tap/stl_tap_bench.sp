* stl_tap between its rails
VDD vdd 0 {vdd}
X1 vdd 0 stl_tap
.control
op
let supply_na = abs(i(vdd)) * 1e9
print supply_na
.endc
.end
