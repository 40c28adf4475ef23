* {{ cell }}: loop gain of the unity-gain follower, unity-gain frequency and phase margin
* vprobe and iprobe break the feedback wire from OUT to INN. One AC run injects
* a voltage and one a current, and the two are combined as in Tian's method, so
* the loop gain holds for any impedance on either side of the probe.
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
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
* voltage injection, 20 points a decade as in the openloop bench
ac dec 20 1 1g
let inn_v = v(inn)
set voltage_run = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let probe_i = i(vprobe)

* Tian's loop gain, written so that it stays finite when no current enters INN
let inn_v = {$voltage_run}.inn_v
let loop = (probe_i - inn_v) / (1 + inn_v - probe_i)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugb_hz when gain=0 fall=1
meas ac phase_at_ugb find phase at=$&ugb_hz
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + phase_at_ugb
print ugb_mhz pm_deg
* the loop gain for the datasheet's plot and the behavioural model's fit
wrdata loop_gain.txt gain phase
.endc
.end
