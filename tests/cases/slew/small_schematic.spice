* Test input: a made-up op-amp schematic, one unit of each device.
.subckt opamp2s INP INN OUT IBIAS VDD VSS
Xm1 n1 INN tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
Xm2 out1 INP tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
Xm3 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
Xm4 out1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
Xm5 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
Xm6 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
Xm7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
Xm8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
Xcc out1 cz sky130_fd_pr__cap_mim_m3_1 w=29.71 l=29.71
Xrz cz OUT VSS sky130_fd_pr__res_high_po w=0.35 l=3.97
.ends opamp2s
