* {{ cell }}: supply rejection at 1 Hz, open loop, the lower of VDD and VSS
* The servo is that of the openloop bench, so each rejection is the open-loop
* differential gain over the open-loop gain from that supply to OUT.
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 dc {vcm} ac 1
lservo out inn 1g
cservo inn 0 1
cl out 0 {{ cl }}
xdut inp inn out ibias vdd vss {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
* differential
ac lin 1 1 1
let adm = v(out)
set differential_run = $curplot

* from VDD
alter @vinp[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1 1
let avdd = v(out)
set vdd_run = $curplot

* from VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac lin 1 1 1
let adm = {$differential_run}.adm
let avdd = {$vdd_run}.avdd
let psrr_vdd_db = db(adm) - db(avdd)
let psrr_vss_db = db(adm) - db(v(out))

* the worse of the two
let psrr_db = psrr_vdd_db
if psrr_vss_db < psrr_vdd_db
  let psrr_db = psrr_vss_db
end
print psrr_vdd_db psrr_vss_db psrr_db
.endc
.end
