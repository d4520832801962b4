* {{ p.name }}: res_high_po array, w={{ "%g" % p.w }} l={{ "%g" % p.l }} a unit, groups {% for letter, units in p.groups %}{{ letter }} {{ units }}{{ ', ' if not loop.last }}{% endfor %} in {{ p.connection }}, pattern {{ p.pattern }}
.subckt {{ p.name }} {{ p.ports | join(' ') }}
{%- for group, x, y, top, bottom in p.bodies %}
X{{ group }}_{{ x }}_{{ y }} {{ top }} {{ bottom }} sub {{ p.model }} l={{ "%g" % p.l }}
{%- endfor %}
.ends {{ p.name }}
