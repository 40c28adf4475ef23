{% set sense = "-" if polarity == "n" else "" -%}
* {{ cell }}: input offset, the gate difference that balances the drain currents
* A servo moves GB until both drains, held at the same voltage, carry the same current.
* Its swing is held to 0.2 V about the common mode, because an unbounded servo let
* ngspice settle on gates several volts off, balanced by gate leakage.
.param vcm = {{ vcm }}
.param vdrain = {{ vdrain }}
.param itail = {{ itail }}
vdd vdd 0 {vdd}
vga ga 0 {vcm}
vda da 0 {vdrain}
vdb db 0 {vdrain}
{% if polarity == "n" -%}
itail s 0 {itail}
xdut da db ga gb s 0 {{ cell }}
{%- else -%}
itail vdd s {itail}
xdut da db ga gb s vdd {{ cell }}
{%- endif %}
bservo gb 0 v = {vcm} + 0.2 * tanh(5e7 * (i(vdb) - i(vda)))
{% if klu %}.options klu
{% endif %}.control
op
let vos_mv = (v(ga) - v(gb)) * 1000
let ida_ua = {{ sense }}i(vda) * 1e6
let idb_ua = {{ sense }}i(vdb) * 1e6
let vs = v(s)
print vos_mv ida_ua idb_ua vs
.endc
.end
