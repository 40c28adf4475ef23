# a wiring estimate with a value that is not a number
[wiring]
"out1" = 500
"OUT" = "four hundred"
