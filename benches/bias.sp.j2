* cci_bias alone: {{ what }}, corner {{ corner }}
* ---------------------------------------------------------------------------
* bias.sp.j2      the bias cell alone
* ---------------------------------------------------------------------------
* Own bench of douprim.biasbench (a Jinja2 template it renders); not a bench of the specification.
* The card's xhigh_po body TC is restored in the header below (douprim.spice.header).
* Elements of this bench only (none is in the cell):
*   Vdd, Vss       the supply{% if ramp %}, ramped from 0 V to {{ vdd }} V in {{ ramp }} s after 1 us (uic: every node starts at 0 V){% endif %}

*   B<port>        each output's load: the voltage the core puts on it, as a drop from vdd (the core's
*                  nodes ride on vdd: VS = VDD - VGS2, ib1a = VDD - VSG5, itail = VDD - VSG11), never below 0 V
*   V<port>        0 V sources in series, which measure each output's current
{% if what == "supply sweep" %}
* Convergence aid: the supply sweep runs down from its top (started at its bottom, the first point's
* Newton steps overflowed the card's xhigh_po TC expression at ss_cold_rclow).
{% endif %}
{% if sweep %}
*   Vsw            replaces {{ sweep }}'s load: its voltage swept 0 to {{ vdd }} V (compliance)
{% endif %}
{{ header }}
.include {{ netlist }}
Xbias {{ ports | join(' ') }} cci_bias
{% if ramp %}
Vdd vdd 0 PWL(0 0 1u 0 {{ 1e-6 + ramp }} {{ vdd }})
{% else %}
Vdd vdd 0 {{ vdd }}
{% endif %}
Vss vss 0 0
{% for p, drop in loads %}
V{{ p }} {{ p }} ld_{{ p }} 0
{% if p == sweep %}
Vsw ld_{{ p }} 0 0
{% else %}
B{{ p }} ld_{{ p }} 0 V = max(0, v(vdd) - {{ "%.4f" | format(drop) }})
{% endif %}
{% endfor %}
{% if ramp %}
* Gear integration: with the default trapezoidal rule the outputs' last percent alternated in sign
* at every time step (the rule's own ringing), at two time steps 27 times apart alike
.options method=gear
{% else %}
* start values of the operating point (an initial guess, douprim.biasbench.NODESET)
.nodeset {{ nodeset }}
{% endif %}
.control
set num_threads=1
{% if mode == "op" %}
op
print {{ nodes | join(' ') }}
print i(vdd) {{ currents | join(' ') }}
{% for v in prints %}
print {{ v }}
{% endfor %}
{% elif mode == "line" %}
dc Vdd {{ line[0] }} {{ line[1] }} {{ line[2] }}
wrdata line.txt {{ currents | join(' ') }} i(vdd)
{% elif mode == "compliance" %}
dc Vsw 0 {{ vdd }} {{ cstep }}
wrdata compliance.txt i(V{{ sweep }})
{% elif mode == "ramp" %}
tran {{ step }} {{ stop }} uic
wrdata ramp.txt {{ currents | join(' ') }}
{% endif %}
.endc
.end
