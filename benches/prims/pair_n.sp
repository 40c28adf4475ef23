* kp_pair_n: input offset, the gate difference that balances the drain currents
* A servo moves GB until both drains, held at the same voltage, carry the same current
.param vcm = 0.9
.param vdrain = 1.2
.param itail = 20u
vdd vdd 0 {vdd}
vga ga 0 {vcm}
vda da 0 {vdrain}
vdb db 0 {vdrain}
itail s 0 {itail}
xdut da db ga gb s 0 kp_pair_n
bservo gb 0 v = {vcm} + 1e7 * (i(vdb) - i(vda))
.control
op
let vos_mv = (v(ga) - v(gb)) * 1000
print vos_mv
let ida_ua = -i(vda) * 1e6
let idb_ua = -i(vdb) * 1e6
let vs = v(s)
print ida_ua idb_ua vs
.endc
.end
