* {{ cell }}: slew rate of the follower, the lower of rise and fall
* The step runs 0.3 V either side of the common mode, kept 0.1 V inside the
* supply, and each rate is taken between 20% and 80% of it.
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
.param vstep_lo = {max(vcm - 0.3, 0.1)}
.param vstep_hi = {min(vcm + 0.3, vdd - 0.1)}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 pulse({vstep_lo} {vstep_hi} 100n 1n 1n 500n 1.2u)
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the low level of the step reaches it directly, to the same figures.
.nodeset v(out)={vstep_lo}
.control
* a 5 ns step reads both rates within 0.4% of a 0.5 ns one, and 10 ns 1.8% low
tran 5n 1.2u 0 5n
let v20 = v(inp)[0] + 0.2 * (vecmax(v(inp)) - v(inp)[0])
let v80 = v(inp)[0] + 0.8 * (vecmax(v(inp)) - v(inp)[0])

* rising edge at 100 ns, falling edge at 601 ns
meas tran rise_20 when v(out)=$&v20 rise=1 td=100n
meas tran rise_80 when v(out)=$&v80 rise=1 td=100n
meas tran fall_80 when v(out)=$&v80 fall=1 td=600n
meas tran fall_20 when v(out)=$&v20 fall=1 td=600n
let slew_rise_vus = (v80 - v20) / (rise_80 - rise_20) / 1e6
let slew_fall_vus = (v80 - v20) / (fall_20 - fall_80) / 1e6

* the worse of the two
let slew_vus = slew_rise_vus
if slew_fall_vus < slew_rise_vus
  let slew_vus = slew_fall_vus
end
print slew_rise_vus slew_fall_vus slew_vus
* the step for the datasheet's plot
wrdata slew_step.txt v(inp) v(out)
.endc
.end
