{# Guard ring: taps are wires in LVS, so the ring writes only a note of its net. #}
{% for m in members %}
* {{ m.name }}: closed {{ p.kind }} guard ring on net {{ m.nets[0] }} (no device)
{% endfor %}
