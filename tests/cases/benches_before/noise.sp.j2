{# The opamp2s bench deck before every bench but noise selected KLU and the sweeps and steps were cut (commit 4553900) -#}
* {{ cell }}: input-referred noise of the follower, integrated from 1 Hz to 1 MHz
* 1 Tohm from every node to ground gives a cut Cc plate a DC path, and moves no figure
* by 0.1%
.options rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
ibias vdd ibias {{ ibias }}
vinp inp 0 dc {vcm} ac 1
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
.control
* OUT must follow INP, or the input-referred noise means nothing
ac lin 1 1 1
if mag(v(out)) < 0.5
  echo Error: noise: OUT does not follow INP at 1 Hz
  quit 1
end

* ngspice's integral of the input-referred density errs by about 100/N percent
* where the follower's gain bends inside the band, so N is 100 points a decade
noise v(out) vinp dec 100 1 1meg
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
.end
