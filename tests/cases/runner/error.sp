* divider that prints its figure and then divides by zero
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
let mid_v = v(mid)
print mid_v
let broken = 1 / 0
.endc
.end
