* {{ cell }}: output swing, the range where the gain of the inverting stage holds within 1%
* rin and rfb set a gain of -1 about the common mode. Each sweep starts with OUT
* at the common mode, where the gain is taken as the reference.
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 {vcm}
vin in 0 {vcm}
rin in inn 1meg
rfb inn out 1meg
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
.control
* OUT falling to 0.1 V below ground
dc vin {{ vcm }} {{ (2 * vcm + 0.1)|round(6) }} 2m
let gain = deriv(v(out))
let drift = abs(gain / gain[0] - 1)
meas dc out_at_low_edge find v(out) when drift=0.01 rise=1
let vin_lowest = {{ (2 * vcm - 0.1)|round(6) }} - v(vdd)[0]
set falling_run = $curplot

* OUT rising to 0.1 V above VDD
dc vin {{ vcm }} $&vin_lowest -2m
let gain = deriv(v(out))
let drift = abs(gain / gain[0] - 1)
meas dc out_at_high_edge find v(out) when drift=0.01 rise=1
let swing_lo_v = {$falling_run}.out_at_low_edge
let swing_hi_v = out_at_high_edge
print swing_lo_v swing_hi_v
.endc
.end
