* {{ cell }}: open-loop gain, its -3 dB frequency, unity-gain frequency and phase margin
* The servo closes the loop at DC only, through lservo and cservo, so the AC
* response on INP is the open loop with {{ cl }} on OUT.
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
lservo out inn 1g
cservo inn 0 1
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
* 20 points a decade read within 0.1 deg and 0.3% of 40 up to 10 GHz, and 15 do not
ac dec 20 1 1g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac ugb_hz when gain=0 fall=1
meas ac phase_at_ugb find phase at=$&ugb_hz
let gain_db = gain[0]
let gain_3db_down = gain_db - 3
meas ac f3db_hz when gain=$&gain_3db_down fall=1
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + phase_at_ugb
print gain_db f3db_hz ugb_mhz pm_deg
.endc
.end
