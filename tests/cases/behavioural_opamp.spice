* Behavioural op-amp for the bench tests, with every figure in closed form
* tests/test_opamp_benches.py reads the defaults below, so keep them as plain numbers.
* Only rnoise makes noise, because every other element is a controlled source or a capacitor.
.subckt opamp2s inp inn out ibias vdd vss
+ a0=3162.2777 gbw=30e6 f2=45e6 cc=1e-12
+ irise=12e-6 ifall=8e-6 vos=1.5e-3
+ cmrr=80 psrr_vdd=72 psrr_vss=84 vcm0=1.0 vdd0=1.8
+ out_lo=0.1 out_hi=1.7 knee=0.05
+ win_lo=0.45 win_hi=1.35 win_drop=0.2 win_slope=0
+ rnoise=100e3 iq_ratio=8

.param gm = {6.283185307179586 * gbw * cc}

* bias and supply current
vbias ibias vss 0.5
bsupply vdd vss i = iq_ratio * i(vbias)

* input noise
rnoise inp inp_n {rnoise}

* input window, on the INP pin alone
bwindow window 0 v = v(inp) > win_hi ? max(0, 1 - (v(inp) - win_hi) / win_drop)
+ : v(inp) < win_lo ? max(0, 1 - (win_lo - v(inp)) / win_drop) : 1
bedge edge 0 v = v(inp) > win_hi ? win_slope * (v(inp) - win_hi)
+ : v(inp) < win_lo ? win_slope * (win_lo - v(inp)) : 0

* input-referred error terms
bdiff diff 0 v = v(inp_n) - v(inn) + vos + v(edge)
+ + pwr(10, -cmrr / 20) * ((v(inp_n) + v(inn)) / 2 - vcm0)
+ + pwr(10, -psrr_vdd / 20) * (v(vdd) - vdd0) + pwr(10, -psrr_vss / 20) * v(vss)

* first stage, slew-limited current into the compensation node
bstage1 0 comp i = min(max(gm * v(window) * v(diff), -ifall), irise)
ccomp comp 0 {cc}
gload comp 0 comp 0 {gm / a0}

* second pole
gpole 0 pole comp pole 1m
cpole pole 0 {1 / (6.283185307179586 * f2 * 1000)}

* output clamps, the slope falling linearly to zero across 2 knee around each limit
bout out 0 v = v(pole) >= out_hi + knee ? out_hi
+ : v(pole) > out_hi - knee ? v(pole) - pwr(v(pole) - out_hi + knee, 2) / (4 * knee)
+ : v(pole) > out_lo + knee ? v(pole)
+ : v(pole) > out_lo - knee ? v(pole) + pwr(out_lo + knee - v(pole), 2) / (4 * knee)
+ : out_lo
.ends opamp2s
