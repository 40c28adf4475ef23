* opamp2s stand-in: a rejection that follows the supply
.param ibias = 5e-06
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
ribias ibias 0 10k
vinp inp 0 0.6
xdut inp inp out ibias vdd 0 opamp2s
.control
op
let cmrr_db = 50 + 10 * v(vdd)
print cmrr_db
.endc
.end
