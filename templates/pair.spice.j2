* {{ p.name }}: {{ p.device }} pair, pattern {{ p.pattern }}, {{ p.fingers }} finger{{ 's' if p.fingers > 1 }} of w={{ "%g" % p.w }} l={{ "%g" % p.l }} a unit
.subckt {{ p.name }} da db ga gb s b
{%- for group, x, y in p.units %}
{%- for finger in range(p.fingers) %}
{%- if group == 'D' %}
XD_{{ x }}_{{ y }}_{{ finger }} b b b b {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- else %}
X{{ group }}_{{ x }}_{{ y }}_{{ finger }} d{{ group|lower }} g{{ group|lower }} s b {{ p.model }} w={{ "%g" % p.w }} l={{ "%g" % p.l }}
{%- endif %}
{%- endfor %}
{%- endfor %}
.ends {{ p.name }}
