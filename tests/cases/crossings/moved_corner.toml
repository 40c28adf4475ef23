# A configuration whose limits file moves a locked corner
include = "tests/cases/crossings/moved_corner.limits.toml"

[[spec]]
name = "systematic_offset"
figure = "dc.vos_mv"
min = -1
max = 1
