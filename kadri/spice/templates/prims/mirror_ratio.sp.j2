* {{ cell }}: output current ratios {{ ratio }} against device A
* xmatch holds every output at the diode voltage, so only mismatch moves its ratios;
* xmid holds them at half the supply, which adds the output-conductance error
.param iref = {{ iref }}
vdd vdd 0 {vdd}
{% set rail = "0" if polarity == "n" else "vdd" %}
{%- set outputs = letters[1:] %}
{%- if polarity == "n" %}
iref vdd da {iref}
iref2 vdd da2 {iref}
{%- else %}
iref da 0 {iref}
iref2 da2 0 {iref}
{%- endif %}
xmatch da {% for letter in outputs %}d{{ letter|lower }} {% endfor %}da {{ rail }} {{ rail }} {{ cell }}
xmid da2 {% for letter in outputs %}d{{ letter|lower }}2 {% endfor %}da2 {{ rail }} {{ rail }} {{ cell }}
vmid nm 0 {vdd / 2}
{% for letter in outputs -%}
e{{ letter|lower }} n{{ letter|lower }} 0 da 0 1
{% if polarity == "n" -%}
vi{{ letter|lower }} n{{ letter|lower }} d{{ letter|lower }} 0
vm{{ letter|lower }} nm d{{ letter|lower }}2 0
{%- else -%}
vi{{ letter|lower }} d{{ letter|lower }} n{{ letter|lower }} 0
vm{{ letter|lower }} d{{ letter|lower }}2 nm 0
{%- endif %}
{% endfor -%}
.options klu
.control
op
{% for letter, step in steps -%}
let err_{{ letter|lower }}_pct = (i(vi{{ letter|lower }}) / ({{ step }} * {{ iref }}) - 1) * 100
let err_{{ letter|lower }}_mid_pct = (i(vm{{ letter|lower }}) / ({{ step }} * {{ iref }}) - 1) * 100
{% endfor -%}
print{% for letter, _ in steps %} err_{{ letter|lower }}_pct err_{{ letter|lower }}_mid_pct{% endfor %}
.endc
.end
