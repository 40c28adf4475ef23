* Test input: a netlist with no subcircuit.
C0 out1 VSS 10f
