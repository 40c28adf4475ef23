# A configuration without the systematic_offset row
include = "signoff/opamp2s_sg13g2.limits.toml"
