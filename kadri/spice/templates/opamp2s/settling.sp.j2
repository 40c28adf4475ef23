* {{ cell }}: settling of the follower to 0.1% of a 10 mV step
* settle_ns runs from the middle of the input step to the last time OUT leaves
* a band of 0.1% of the step around its value at the end of the run.
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 pulse({vcm - 0.005} {vcm + 0.005} 100n 0.1n 0.1n 10u 20u)
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
* a 1 ns step reads within 1% of a 0.2 ns one, though only just on the extracted sky130
* netlist (1.0% there, 0.1% on the schematics); 1.5 ns reads 1.2% high there
tran 1n 2.1u 0 1n
let tolerance = 1e-3 * (vecmax(v(inp)) - v(inp)[0])
meas tran step_at when v(inp)={{ vcm }} rise=1
* meas keeps only the 7 digits it prints, too few for a 10 uV band on 1 V
let distance = abs(v(out) - v(out)[length(v(out)) - 1])
meas tran settled_at when distance=$&tolerance cross=last

* OUT that still leaves the band in the second half of the run has not settled
if settled_at > 1.1u
  echo Error: settling: OUT still leaves the 0.1% band after 1.1 us
  quit 1
end
let settle_ns = (settled_at - step_at) * 1e9
print settle_ns
* the step for the datasheet's plot
wrdata settling_step.txt v(inp) v(out)
.endc
.end
