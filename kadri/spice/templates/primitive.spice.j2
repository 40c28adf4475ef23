* {{ name }}: {{ summary }}
* written by kadri from the description, not from the layout
.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units -%}
X{{ unit.device }}_{{ unit.index }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ body }} {{ model }} w={{ width }} l={{ length }}
{% endfor -%}
.ends {{ name }}
