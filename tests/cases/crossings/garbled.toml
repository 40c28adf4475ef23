# A configuration that is no TOML
include = "signoff/opamp2s_sg13g2.limits.toml
