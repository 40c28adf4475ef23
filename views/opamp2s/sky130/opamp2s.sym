# opamp2s symbol written by kadri views; rebuild it rather than edit it
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist opamp2s"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 100 0 {}
L 4 -60 80 100 0 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 20 -60 20 {}
L 4 140 0 100 0 {}
L 4 -100 60 -60 60 {}
L 4 0 -80 0 -50 {}
L 4 0 80 0 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {+} -54 -30 0 0 0.4 0.4 {}
T {-} -52 10 0 0 0.4 0.4 {}
T {OUT} 108 -14 0 0 0.2 0.2 {}
T {IBIAS} -98 46 0 0 0.2 0.2 {}
T {VDD} 4 -80 0 0 0.2 0.2 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 40 -66 0 0 0.25 0.25 {}
