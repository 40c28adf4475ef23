* opamp2s stand-in: a bench that fails on an unknown subcircuit
vdd vdd 0 {vdd}
xdut inp out out ibias vdd 0 opamp3s
.control
op
let gain_db = 0
print gain_db
.endc
.end
