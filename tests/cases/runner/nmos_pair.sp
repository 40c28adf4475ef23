* two sg13_lv_nmos in parallel, each with its own current sense
vd d 0 0.6
vg g 0 0.6
va d da 0
vb d db 0
xa da g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xb db g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
.control
op
let ia_ua = i(va) * 1e6
let ib_ua = i(vb) * 1e6
print ia_ua ib_ua
.endc
.end
