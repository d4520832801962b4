* {{ p.name }}: {{ p.device }} current mirror, {% if p.reference %}reference of {{ p.reference }} unit{{ 's' if p.reference > 1 }}{% else %}no reference, gates driven on ref{% endif %}, outputs {% for letter, units in p.outputs %}{{ letter }} {{ units }}{{ ', ' if not loop.last }}{% endfor %}, pattern {{ p.pattern }}
.subckt {{ p.name }} {{ p.ports | join(' ') }}
{%- for group, x, y in p.units %}
{%- for finger in range(p.fingers) %}
{%- if group == 'D' %}
XD_{{ x }}_{{ y }}_{{ finger }} b b b b {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- else %}
X{{ group }}_{{ x }}_{{ y }}_{{ finger }} {{ p.net(group) }} ref s b {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- endif %}
{%- endfor %}
{%- endfor %}
.ends {{ p.name }}
