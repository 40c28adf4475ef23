* {{ cell }}: input common-mode range, where the follower tracks INP within 10 mV
* The tracking error is taken against its value at the common mode, where
* both sweeps start, so the offset drops out.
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
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
.control
* INP down to ground
dc vinp {{ vcm }} 0 -2m
* OUT must follow INP at the common mode, or there is no range to measure
if (v(out)[1] - v(out)[0]) / (v(inp)[1] - v(inp)[0]) < 0.5
  echo Error: icmr: OUT does not follow INP at the common mode
  quit 1
end
let drift = abs(v(out) - v(inp) - (v(out)[0] - v(inp)[0]))
meas dc low_edge when drift=0.01 rise=1
let vtop = v(vdd)[0]
set down_run = $curplot

* INP up to VDD
dc vinp {{ vcm }} $&vtop 2m
let drift = abs(v(out) - v(inp) - (v(out)[0] - v(inp)[0]))
meas dc high_edge when drift=0.01 rise=1
let icmr_lo_v = {$down_run}.low_edge
let icmr_hi_v = high_edge
print icmr_lo_v icmr_hi_v
.endc
.end
