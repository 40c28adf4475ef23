* Stand-in for the op-amp: OUT is 1 mV for every uA by which two equal
* sg13_lv_nmos at INP differ, so only mismatch moves it off zero.
.subckt opamp2s INP INN OUT IBIAS VDD VSS
va VDD da 0
vb VDD db 0
xa da INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xb db INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
bout OUT VSS v = (i(va) - i(vb)) * 1e3
.ends opamp2s
