# Test input: the ihp-sg13g2 op-amp design with a kit that is not installed.

[design]
kit = "nokit"
vdd = 1.2
cl = "2p"
ibias = "5u"
vcm = 0.705

[device.m1]
role = "input pair, gate on INN"
fingers = 24
length = 4

[device.m2]
role = "input pair, gate on INP"
fingers = 24
length = 4

[device.m3]
role = "mirror load, diode"
fingers = 16
length = 0.5

[device.m4]
role = "mirror load"
fingers = 16
length = 0.5

[device.m5]
role = "tail current source"
fingers = 8
length = 8

[device.m6]
role = "second-stage driver"
fingers = 87
length = 0.3

[device.m7]
role = "second-stage sink"
fingers = 26
length = 8

[device.m8]
role = "bias diode"
fingers = 2
length = 8

[cc]
side = 21.45
plates = 2

[rz]
length = 7.21
width = 0.5

# wiring capacitance of the extracted layout, fF: a node to ground, or "a-b" between two nodes
