* opamp2s stand-in: open-loop figures that follow the supply
.param ibias = 5e-06
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
ribias ibias 0 10k
vinp inp 0 0.6
xdut inp inp out ibias vdd 0 opamp2s
.control
op
let gain_db = 50 + 10 * v(vdd)
let ugb_mhz = 10 * v(vdd)
let pm_deg = 60 + 10 * v(vdd)
let f3db_hz = 1e4 * v(vdd)
print gain_db f3db_hz ugb_mhz pm_deg
.endc
.end
