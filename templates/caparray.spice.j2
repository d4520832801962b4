* {{ p.name }}: cap_mim_m3_1 array of w={{ "%g" % p.w }} l={{ "%g" % p.l }} units, {% for letter, units in p.groups %}{{ letter }} {{ units }}{{ ', ' if not loop.last }}{% endfor %}, pattern {{ p.pattern }}, {{ p.dummies }} ring{{ 's' if p.dummies > 1 }} of dummies
{%- if p.groups | length > 1 %}
* Each unit is top plate (capm, met4) then bottom plate (met3): ta and tb are
* the top plates of groups A and B, bot their common bottom plate, sub the dummies.
{%- else %}
* Each unit is top plate (capm, met4) then bottom plate (met3): ta is the top
* plate of group A, bot its bottom plate, sub the dummies.
{%- endif %}
.subckt {{ p.name }} {{ p.ports | join(' ') }}
{%- for group, x, y in p.units %}
{%- if group == 'D' %}
XD_{{ x }}_{{ y }} sub sub {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- else %}
X{{ group }}_{{ x }}_{{ y }} {{ p.net(group) }} bot {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- endif %}
{%- endfor %}
.ends {{ p.name }}
