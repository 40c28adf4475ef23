# The ihp-sg13g2 specification with the supply of ss_hot moved from 1.08 to 1.1 V, so that
# its corners are no longer the locked corners of the kit.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.1
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 60
unit = "dB"
about = "open-loop gain at 1 Hz"

[[spec]]
name = "unity_gain_bandwidth"
figure = "loop.ugb_mhz"
min = 10
unit = "MHz"
about = "unity-gain frequency of the loop gain, follower with 2 pF"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin of the loop gain, follower with 2 pF"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
unit = "dB"
about = "common-mode rejection at DC"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
min = -6
max = 6
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["tt", "ss_hot", "ff_cold", "sf", "fs"]
about = "input offset, mean plus and minus 3 sigma of 40 mismatch samples at every corner"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 120
unit = "uA"
about = "total supply current, bias reference included"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
stretch = true
about = "supply rejection at DC, the lower of VDD and VSS"

[[spec]]
name = "slew_rate"
figure = "slew.slew_vus"
min = 10
unit = "V/us"
stretch = true
about = "the lower of the rising and falling slew rates, follower with 2 pF"

[[spec]]
name = "input_noise"
figure = "noise.vn_uvrms"
max = 60
unit = "uVrms"
stretch = true
about = "input-referred noise integrated from 1 Hz to 1 MHz"

[[spec]]
name = "area"
figure = "opamp2s.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "layout area, 0.02 mm2"
