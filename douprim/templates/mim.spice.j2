{# MiM array: multiplier unit caps in parallel, top plate first. #}
{% for m in members %}
{% set top, bottom = m.nets %}
* {{ m.name }}: {{ m.units }} x {{ p.model }} {{ fmt(p.w) }} x {{ fmt(p.l) }} um, top {{ top }}, bottom {{ bottom }}
{% for i in range(m.units) %}
X{{ m.name }}_{{ i }} {{ top }} {{ bottom }} {{ p.model }} W={{ fmt(p.w) }} L={{ fmt(p.l) }}
{% endfor %}
{% endfor %}
