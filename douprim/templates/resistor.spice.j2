{# Poly resistor string: member i is ratio[i]*multiplier units in series from its first net to its second; the third is the body. #}
{% for m in members %}
{% set a, b, body = m.nets %}
* {{ m.name }}: {{ m.units }} x {{ p.model }} L={{ fmt(p.l) }} in series, {{ a }} to {{ b }}, body {{ body }}
{% for i in range(m.units) %}
{% set top = a if i == 0 else m.name ~ "_x" ~ i %}
{% set bot = b if i == m.units - 1 else m.name ~ "_x" ~ (i + 1) %}
X{{ m.name }}_{{ i }} {{ top }} {{ bot }} {{ body }} {{ p.model }} L={{ fmt(p.l) }} mult=1
{% endfor %}
{% endfor %}
