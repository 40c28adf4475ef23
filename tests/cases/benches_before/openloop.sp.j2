{# The opamp2s bench deck before every bench but noise selected KLU and the sweeps and steps were cut (commit 4553900) -#}
* {{ cell }}: open-loop gain, unity-gain frequency and phase margin
* The servo closes the loop at DC only, through lservo and cservo, so the AC
* response on INP is the open loop with {{ cl }} on OUT.
* 1 Tohm from every node to ground gives a cut Cc plate a DC path, and moves no figure
* by 0.1%
.options rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
ibias vdd ibias {{ ibias }}
vinp inp 0 dc {vcm} ac 1
lservo out inn 1g
cservo inn 0 1
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
.control
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac ugb_hz when gain=0 fall=1
meas ac phase_at_ugb find phase at=$&ugb_hz
let gain_db = gain[0]
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + phase_at_ugb
print gain_db ugb_mhz pm_deg
.endc
.end
