* {{ cell }}: input-referred noise of the follower, integrated from 1 Hz to 1 MHz
* ngspice has no noise analysis under KLU, so this bench keeps the default solver.
* 1 Tohm from every node to ground gives a cut Cc plate a DC path, and moves no figure
* by 0.1%
.options rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 dc {vcm} ac 1
cl out 0 {{ cl }}
xdut inp out out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
noise v(out) vinp dec 2 1 1meg
setplot noise1

* OUT must follow INP, or the input-referred noise means nothing. The gain at 1 Hz
* is the ratio of the output and input-referred densities, so no AC run (and no
* second operating point) is needed for it.
if onoise_spectrum[0] < 0.5 * inoise_spectrum[0]
  echo Error: noise: OUT does not follow INP at 1 Hz
  quit 1
end

* ngspice's own inoise_total takes the gain of each interval at one end, and reads
* about 100/N percent high where the follower's gain bends inside the band. We
* integrate the input-referred density instead, as a power law between points,
* which is exact for white and 1/f noise at any spacing. Between the two the
* density bends, and 2 points a decade read 0.6% above 100, 1 point 2.6%. A slope of
* exactly -1 between two points would divide by zero, which voids the run.
let count = length(frequency)
let ratio = frequency[1,count-1] / frequency[0,count-2]
let low = inoise_spectrum[0,count-2] * inoise_spectrum[0,count-2]
let high = inoise_spectrum[1,count-1] * inoise_spectrum[1,count-1]
let slope = ln(high / low) / ln(ratio)
let part = low * frequency[0,count-2] * (ratio^(slope + 1) - 1) / (slope + 1)
let vn_uvrms = sqrt(mean(part) * length(part)) * 1e6

* the input-referred density at 1 kHz, the seventh point of the sweep; meas does not
* work on a noise analysis
if abs(frequency[6] / 1k - 1) > 1e-6
  echo Error: noise: the seventh point of the sweep is not 1 kHz
  quit 1
end
let vn_1k_nvhz = inoise_spectrum[6] * 1e9
print vn_uvrms vn_1k_nvhz
.endc
.end
