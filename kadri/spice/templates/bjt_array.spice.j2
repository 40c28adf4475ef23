* {{ name }}: {{ summary }}
* written by kadri from the description, not from the layout
.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units -%}
{{ unit.name }} {{ collector }} {{ base }} {{ unit.emitter }} {{ model }}{% if sizes %} {{ sizes }}{% endif %}
{% endfor -%}
.ends {{ name }}
