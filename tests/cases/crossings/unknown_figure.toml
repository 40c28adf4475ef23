# A configuration whose systematic_offset row names a figure no bench prints
include = "signoff/opamp2s_sg13g2.limits.toml"

[[spec]]
name = "systematic_offset"
figure = "dc.vos"
min = -1
max = 1
