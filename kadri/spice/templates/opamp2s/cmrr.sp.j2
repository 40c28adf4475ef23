* {{ cell }}: common-mode rejection at 1 Hz, open loop
* The servo is that of the openloop bench. cservo returns to acm, so setting
* acm's AC magnitude moves INN with INP for the common-mode run.
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 dc {vcm} ac 1
vacm acm 0 dc 0 ac 0
lservo out inn 1g
cservo inn acm 1
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
.control
* differential
ac lin 1 1 1
let adm = v(out)
set differential_run = $curplot

* common mode
alter @vacm[acmag] = 1
ac lin 1 1 1
let adm = {$differential_run}.adm
let cmrr_db = db(adm) - db(v(out))
print cmrr_db
.endc
.end
