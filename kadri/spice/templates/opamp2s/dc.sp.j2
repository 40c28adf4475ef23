* {{ cell }}: supply current and offset of the follower at the common mode
* idd_ua is the current out of the supply, the reference included.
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
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
let idd_ua = -i(vdd) * 1e6
let vbias_v = v(ibias)
print idd_ua vos_mv vbias_v
.endc
.end
