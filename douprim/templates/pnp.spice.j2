{# PNP array: member i is ratio[i]*multiplier units of the kit's vertical PNP; nets collector, base, emitter. #}
{% for m in members %}
{% set c, b, e = m.nets %}
* {{ m.name }}: {{ m.units }} x {{ p.model }} ({{ p.pattern }} array), collector {{ c }}, base {{ b }}, emitter {{ e }}
{% for i in range(m.units) %}
X{{ m.name }}_{{ i }} {{ c }} {{ b }} {{ e }} {{ p.model }}
{% endfor %}
{% endfor %}
