# Wiring estimate of the ihp-sg13g2 op-amp before its layout, in fF: a node to
# ground, or "a-b" between two nodes. kadri size takes it with --wiring.
[wiring]
"tail" = 300
"n1" = 250
"out1" = 500
"cz" = 20
"OUT" = 400
"tail-out1" = 40
"n1-out1" = 40
"out1-cz" = 70
"out1-OUT" = 30
