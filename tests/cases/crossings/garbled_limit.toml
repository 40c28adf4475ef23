# A configuration whose systematic_offset row has a limit that is no number
include = "signoff/opamp2s_sg13g2.limits.toml"

[[spec]]
name = "systematic_offset"
figure = "dc.vos_mv"
min = -1
max = "1 mV"
