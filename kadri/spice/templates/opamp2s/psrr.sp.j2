* {{ cell }}: supply rejection at 1 Hz and 1 kHz, open loop, the lower of VDD and VSS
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
* differential, one point a decade from 1 Hz to 1 kHz
ac dec 1 1 1k
let adm = v(out)
set differential_run = $curplot

* from VDD
alter @vinp[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1 1k
let avdd = v(out)
set vdd_run = $curplot

* from VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 1 1 1k
let adm = {$differential_run}.adm
let avdd = {$vdd_run}.avdd
let vdd_rejection = db(adm) - db(avdd)
let vss_rejection = db(adm) - db(v(out))
let psrr_vdd_db = vdd_rejection[0]
let psrr_vss_db = vss_rejection[0]

* the worse of the two, at 1 Hz and at 1 kHz
let psrr_db = psrr_vdd_db
if psrr_vss_db < psrr_vdd_db
  let psrr_db = psrr_vss_db
end
let psrr_1k_db = vdd_rejection[3]
if vss_rejection[3] < vdd_rejection[3]
  let psrr_1k_db = vss_rejection[3]
end
print psrr_vdd_db psrr_vss_db psrr_db psrr_1k_db
.endc
.end
