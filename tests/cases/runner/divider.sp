* resistor divider across the supply
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
let mid_v = v(mid)
let idd_ua = -i(vdd) * 1e6
print mid_v idd_ua
.endc
.end
