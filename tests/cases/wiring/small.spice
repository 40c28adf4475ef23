* Test input: a made-up extracted netlist of the op-amp's nodes, in Magic's naming.
.subckt opamp2s INP INN OUT IBIAS VDD VSS
C0 out1 VSS 10f
C1 out1__a_1_2t3 VDD 2e-15
C2 out1__a_1_2t4 OUT 4.5f
C3 OUT__label2xn1 VSS 0.1p
C4 n1 out1__a_1_2t3 3f
C5 tail VSS 7f
C6 cz out1 50f
C7 cz__x VSS 6e-15
R0 out1 out1__a_1_2t3 12.5
.ends opamp2s
