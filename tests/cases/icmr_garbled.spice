* A stand-in for the icmr bench whose first stage is garbled (an unclosed expression)
.subckt icmr_garbled inp inn out ibias vdd vss
vbias ibias vss 0.5
bstage 0 comp i = 1e-4 * (v(inp) - v(inn)
ccomp comp 0 1p
gload comp 0 comp 0 1e-9
eout out 0 comp 0 1
.ends icmr_garbled
