* divider that prints nothing
vdd vdd 0 {vdd}
rtop vdd mid 10k
rbottom mid 0 30k
.control
op
.endc
.end
