* {{ p.name }}: pnp_05v5 {{ p.unit }} array, pattern {{ p.pattern }}, {{ p.dummies }} ring{{ 's' if p.dummies > 1 }} of dummies
* e1 is the single unit's emitter and e8 the eight's, b the common base and
* c the collector, which is the substrate. The dummies have every terminal on c.
.subckt {{ p.name }} {{ p.ports | join(' ') }}
{%- for group, x, y in p.units %}
{%- if group == 'D' %}
XD_{{ x }}_{{ y }} c c c {{ p.model }}
{%- else %}
X{{ group }}_{{ x }}_{{ y }} c b {{ p.net(group) }} {{ p.model }}
{%- endif %}
{%- endfor %}
.ends {{ p.name }}
