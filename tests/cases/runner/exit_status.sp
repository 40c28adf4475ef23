* divider that prints its figure and then quits with status 3
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
let mid_v = v(mid)
print mid_v
quit 3
.endc
.end
