* opamp2s stand-in: supply current, the reference included, and offset
.param ibias = 5e-06
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
ribias ibias 0 10k
vinp inp 0 0.6
xdut inp inp out ibias vdd 0 opamp2s
.control
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = v(out) * 1e3
let vbias_v = v(ibias)
print idd_ua vos_mv vbias_v
.endc
.end
