* opamp2s stand-in: the supply in decibels, a figure that follows the corner
vdd vdd 0 {vdd}
rload vdd 0 1k
.control
op
let supply_v = v(vdd)
let gain_db = 20 * log10(v(vdd))
print supply_v gain_db
.endc
.end
