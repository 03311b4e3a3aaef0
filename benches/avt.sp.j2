* Threshold mismatch A_VT on the kit's mismatch section ({{ section }}), run {{ run }} of douprim.avt, seed {{ seed }}
* Own bench of douprim.avt (a Jinja2 template it renders; `python3 -m douprim.avt`); not a bench
* of the specification (architecture, sections 2.4 and 8;
* design review, findings R3 and C3).
* {{ count }} identical devices of each size below, each diode-connected with its own current source
* at {{ isq }} A a square (moderate inversion), source and bulk at the rail:
{% for s in sizes %}
*   {{ s.kind }} W/L {{ s.w }}/{{ s.l }} um: {{ s.i }} A each, nodes g{{ s.tag }}_<k>
{% endfor %}
* nfet: source and bulk at 0 V, the source pushes the current into the gate-drain node;
* pfet: source and bulk at vtop ({{ vdd }} V), the source pulls the current out of the gate-drain node.
* The kit draws its mismatch (AGAUSS in each device's subcircuit parameters) when the netlist is
* parsed, anew for every instance; `.option seed` fixes the draws of a run (a seed set in the
* control section comes after the parse and leaves them to the clock).
* Ideal elements (this bench only): Vtop and every current source.
{{ header }}
.option seed={{ seed }}
Vtop vtop 0 {{ vdd }}
{% for s in sizes %}
{% for k in range(count) %}
{% if s.kind == "nfet" %}
XM{{ s.tag }}_{{ k }} g{{ s.tag }}_{{ k }} g{{ s.tag }}_{{ k }} 0 0 sky130_fd_pr__nfet_01v8 W={{ s.w }} L={{ s.l }} nf=1
I{{ s.tag }}_{{ k }} 0 g{{ s.tag }}_{{ k }} {{ s.i }}
{% else %}
XM{{ s.tag }}_{{ k }} g{{ s.tag }}_{{ k }} g{{ s.tag }}_{{ k }} vtop vtop sky130_fd_pr__pfet_01v8 W={{ s.w }} L={{ s.l }} nf=1
I{{ s.tag }}_{{ k }} g{{ s.tag }}_{{ k }} 0 {{ s.i }}
{% endif %}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set numdgt=10
op
{% for s in sizes %}
{% for k in range(count) %}
{% if s.kind == "nfet" %}
let vgs_{{ s.tag }}_{{ k }} = v(g{{ s.tag }}_{{ k }})
{% else %}
let vgs_{{ s.tag }}_{{ k }} = v(vtop) - v(g{{ s.tag }}_{{ k }})
{% endif %}
print vgs_{{ s.tag }}_{{ k }}
{% endfor %}
{% endfor %}
.endc
.end
