* divider with a figure that overflows to inf
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
let mid_v = v(mid)
let huge = 1e308 * 10
print mid_v huge
.endc
.end
