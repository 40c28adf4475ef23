# A configuration whose limits file is not there
include = "tests/cases/crossings/nosuch.limits.toml"
