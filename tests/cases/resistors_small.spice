* a small extracted netlist for the resistor count, in Magic's naming
* VSS: 4 resistors, 1 above 1 Mohm (R3 at 1.000001 Mohm; R4 at exactly 1 Mohm is not above)
* VDD: 2 resistors, 1 above (R6 at 2meg)
* OUT: 1 resistor; OUT-VDD: 1 resistor between two nets (R8)
.subckt small INP OUT VDD VSS
X0 OUT__a_1_2t0 INP VSS__label0xt1 VSS__label0xt2 sky130_fd_pr__nfet_01v8 w=0.5 l=1
X1 OUT__a_1_2t1 INP VDD__label1xt3 VDD__label1xt4 sky130_fd_pr__pfet_01v8 w=0.5 l=1
R1 VSS VSS__label0xn1 12.5
R2 VSS__label0xn1 VSS__label0xt1 0.35
R3 VSS__label0xt1 VSS__label0xt2 1.000001e6
R4 VSS__label0xn1 VSS__label0xt2 1e6
R5 VDD VDD__label1xt3 4.1k
r6 VDD__label1xt3 VDD__label1xt4 2meg
R7 OUT__a_1_2t0 OUT__a_1_2t1 25.2
R8 OUT VDD__label1xt4 1e9
C1 OUT VSS 1.5f
.ends small
