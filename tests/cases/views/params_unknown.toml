# Model parameters with an unknown fp3

[parameters]
gain_db = 74.7
fp1 = 3650.0
fp2 = 290000000.0
fz = -91000000.0
vos = 0.0002
vcm0 = 0.925
sr_rise = 12000000.0
sr_fall = 10500000.0
vout_lo = 0.1
vout_hi = 1.7
vicm_lo = 0.8
vicm_hi = 1.5
ibias_nom = 5e-06
vbias = 0.75
iq = 8.7e-05
window_width = 0.05
rout = 10.0
fp3 = 1000000000.0
