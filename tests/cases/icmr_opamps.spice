* Stand-ins for the icmr bench, one-pole op-amps whose gm follows INP through a window
* tests/test_opamp_benches.py reads the parameters below, so keep them as plain numbers.
* Inside lo to hi the gm holds. Outside it falls by slope_lo or slope_hi per volt (a
* negative slope makes it rise), so the unity-gain frequency is 10% off 0.1/slope V out.
.subckt opamp_gm_window inp inn out ibias vdd vss
+ gbw=20e6 a0=1e5 cc=1e-12 lo=0.5 hi=1.5 slope_lo=1 slope_hi=1

.param gm = {6.283185307179586 * gbw * cc}

vbias ibias vss 0.5
bscale scale 0 v = v(inp) < lo ? max(0, 1 - slope_lo * (lo - v(inp)))
+ : v(inp) > hi ? max(0, 1 - slope_hi * (v(inp) - hi)) : 1
bstage 0 comp i = gm * v(scale) * (v(inp) - v(inn))
ccomp comp 0 {cc}
gload comp 0 comp 0 {gm / a0}
eout out 0 comp 0 1
.ends opamp_gm_window

* 10% points at 0.525 and 1.375 V, half a step from the steps either side
.subckt icmr_planted inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=0.625 hi=1.275
.ends icmr_planted

* the lower edge far from the bench common mode, the upper one near
.subckt icmr_low_far inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=0.325 hi=1.115
.ends icmr_low_far

* the lower edge near, the upper one far
.subckt icmr_high_far inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=0.885 hi=1.575
.ends icmr_high_far

* gm 9.9% down at 0.55 V and 10.1% down at 1.45 V
.subckt icmr_at_the_limit inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=0.649 hi=1.349
.ends icmr_at_the_limit

* gm rising above the window, 10% up at 1.295 V
.subckt icmr_rising inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=0.625 hi=1.195 slope_hi=-1
.ends icmr_rising

* a window wider than the supply
.subckt icmr_wide inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=-1 hi=3
.ends icmr_wide

* no gm at the bench common mode of 1 V
.subckt icmr_dead_at_vcm inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=1.2 hi=1.5 slope_lo=20
.ends icmr_dead_at_vcm

* a unity-gain frequency of 5 GHz, above the sweep
.subckt icmr_too_fast inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window gbw=5e9
.ends icmr_too_fast

* a model that cannot be solved with INP between 0.3 and 0.6 V, so an AC run there fails
.subckt icmr_breaks inp inn out ibias vdd vss
xcore inp inn out ibias vdd vss opamp_gm_window lo=-1 hi=3
bbreak 0 out i = v(inp) > 0.3 && v(inp) < 0.6 ? sqrt(v(inp) - 0.6) : 0
.ends icmr_breaks
