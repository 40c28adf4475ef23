* opamp2s stand-in: a loop bench whose phase margin comes out garbled
.param ibias = 5e-06
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
ribias ibias 0 10k
vinp inp 0 0.6
xdut inp inp out ibias vdd 0 opamp2s
.control
op
let ugb_mhz = 9 * v(vdd)
print ugb_mhz
echo pm_deg = 1.2.3
.endc
.end
