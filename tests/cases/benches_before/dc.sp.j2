{# The opamp2s bench deck before every bench but noise selected KLU and the sweeps and steps were cut (commit 4553900) -#}
* {{ cell }}: supply current and offset of the follower at the common mode
* idd_ua is the current out of the supply, the {{ ibias }} reference included.
* KLU cuts the run time on the extracted netlist by a third, and 1 Tohm from every node
* to ground gives a cut Cc plate a DC path; neither moves a figure by 0.1%. The ac
* benches keep the default solver, as KLU's gmin stepping fails on the sky130 schematic.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
ibias vdd ibias {{ ibias }}
vinp inp 0 {vcm}
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
let idd_ua = -i(vdd) * 1e6
print idd_ua vos_mv
.endc
.end
