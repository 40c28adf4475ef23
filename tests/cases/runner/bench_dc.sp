* opamp2s stand-in: supply current and offset
.param vcm = 0.6
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
xdut inp out out ibias vdd 0 opamp2s
.control
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = v(out) * 1e3
print idd_ua vos_mv
.endc
.end
