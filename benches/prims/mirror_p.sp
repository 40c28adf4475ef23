* kp_mirror_p: output current ratios, 1:1:4 drawn as 2:2:8
* xmatch holds DB and DC at the diode voltage, so only mismatch moves its ratios;
* xmid holds them at half the supply, which adds the output-conductance error
.param iref = 10u
vdd vdd 0 {vdd}

iref da 0 {iref}
xmatch da db dc da vdd vdd kp_mirror_p
eb nb 0 da 0 1
vib db nb 0
ec nc 0 da 0 1
vic dc nc 0

iref2 da2 0 {iref}
xmid da2 db2 dc2 da2 vdd vdd kp_mirror_p
vmb db2 nm 0
vmc dc2 nm 0
vmid nm 0 {vdd / 2}

.control
op
let err_b_pct = (i(vib) / 10u - 1) * 100
let err_c_pct = (i(vic) / (4 * 10u) - 1) * 100
let err_b_mid_pct = (i(vmb) / 10u - 1) * 100
let err_c_mid_pct = (i(vmc) / (4 * 10u) - 1) * 100
print err_b_pct err_c_pct err_b_mid_pct err_c_mid_pct
.endc
.end
