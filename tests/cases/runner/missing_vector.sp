* divider that prints a node it does not have
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
let mid_v = v(mid)
print mid_v
print v(nowhere)
.endc
.end
