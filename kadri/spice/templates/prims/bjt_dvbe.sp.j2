{% set n = steps[0][1] -%}
* {{ cell }}: difference of base-emitter voltages at equal emitter currents
* Device A is one unit and B is {{ n }}, so VEA - VEB is kT/q ln {{ n }} for ideal
* units. The error against that also reads as an error of the effective unit ratio.
.param ie = {{ ie }}
vdd vdd 0 {vdd}
ia vdd ea {ie}
ib vdd eb {ie}
xdut ea eb 0 0 {{ cell }}
btemp t 0 v = temper
.options klu
.control
op
let vt = 8.617333262e-5 * (v(t) + 273.15)
let dvbe_mv = (v(ea) - v(eb)) * 1000
let dvbe_err_pct = ((v(ea) - v(eb)) / (vt * ln({{ n }})) - 1) * 100
let ratio_err_pct = (exp((v(ea) - v(eb)) / vt) / {{ n }} - 1) * 100
let vea = v(ea)
print dvbe_mv dvbe_err_pct ratio_err_pct vea
.endc
.end
