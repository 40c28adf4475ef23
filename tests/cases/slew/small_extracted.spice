* Test input: a made-up extracted op-amp in Magic's naming, one unit of each device.
.subckt opamp2s INP INN OUT IBIAS VDD VSS
X0 n1__a_1t1 INN tail__a_2t1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
X1 tail__a_2t2 INP__l5t1 out1__a_3t1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
X2 n1__a_1t2 n1__a_1t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
X3 out1__a_3t2 n1__a_1t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
X4 VSS IBIAS tail__a_2t1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X5 OUT__l2t1 out1__a_3t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
X6 OUT__l2t1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X9 out1__a_3t2 cz sky130_fd_pr__cap_mim_m3_1 l=29.71 w=29.71
X10 cz OUT__l2t1 VSS sky130_fd_pr__res_high_po_0p35 l=3.97
Rw0 out1 out1__a_3t1 10
Rw1 out1__a_3t1 out1__a_3t2 20
Rw2 OUT OUT__l2t1 5
Rw3 tail tail__a_2t1 1
Rw4 tail__a_2t1 tail__a_2t2 2
Rw5 n1__a_1t1 n1__a_1t2 3
Rw6 INP INP__l5t1 4
Cw0 out1__a_3t1 VDD 100f
Cw1 out1__a_3t2 tail__a_2t1 50f
Cw2 OUT__l2t1 IBIAS 20f
Cw3 OUT VSS 200f
Cw4 out1 cz 30f
Cw5 VDD VSS 1p
Cw6 tail__a_2t2 VSS 40f
Cw7 out1__a_3t1 out1__a_3t2 1f
.ends opamp2s
