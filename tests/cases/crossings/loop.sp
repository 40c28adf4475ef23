* opamp2s stand-in: loop figures that follow the supply
.param ibias = 5e-06
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
ribias ibias 0 10k
vinp inp 0 0.6
xdut inp inp out ibias vdd 0 opamp2s
.control
op
let ugb_mhz = 9 * v(vdd)
let pm_deg = 58 + 10 * v(vdd)
print ugb_mhz pm_deg
.endc
.end
