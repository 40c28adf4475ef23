# Test input: a wiring table in fF as kadri size --wiring takes it, with the values first
# taken for the ihp-sg13g2 resize before its floorplan was drawn (a node to ground, or
# "a-b" between two nodes).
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
