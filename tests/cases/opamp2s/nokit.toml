# Test input: the sky130 op-amp design with a kit that is not installed.

[design]
kit = "nokit"
vdd = 1.8
cl = "2p"
ibias = "5u"
vcm = 1.065

[device.m1]
role = "input pair, gate on INN"
fingers = 96
length = 2

[device.m2]
role = "input pair, gate on INP"
fingers = 96
length = 2

[device.m3]
role = "mirror load, diode"
fingers = 48
length = 1

[device.m4]
role = "mirror load"
fingers = 48
length = 1

[device.m5]
role = "tail current source"
fingers = 40
length = 1

[device.m6]
role = "second-stage driver"
fingers = 230
length = 1

[device.m7]
role = "second-stage sink"
fingers = 96
length = 1

[device.m8]
role = "bias diode"
fingers = 8
length = 1

[cc]
side = 29.71
plates = 1

[rz]
length = 3.33
width = 0.35

[notes]
lines = [
  "round 1: pair 96x2, load 48x1, driver 230x1, bias unit 8x1, Cc 1 x 29.71 um, Rz 3.33 um, vcm 1.065 V; every target met",
]
