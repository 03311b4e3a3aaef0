* Fixed-grid characterisation of the kit, corner {{ corner }} (process {{ process }}, {{ temp }} C, res/cap {{ res }})
* Own bench of douprim.fit (a Jinja2 template it renders; `python3 -m douprim.fit`); not a
* bench of the specification. Independent of any sizing (architecture, section 3;
* design review, finding R8): every size below is fixed by the template and douprim.fit.GRID.
*
* a. W/L grid, {{ grid|length }} devices a kind, nf=1, |VDS| = {{ vds }} V, source and bulk together:
*    nfet: source and bulk at 0 V, gate gn (Vgn, swept), drain at {{ vds }} V by its own source Vdn<k>
*    pfet: source and bulk at vtop ({{ vdd }} V), gate gp = vtop - Vgp (Vgp swept as |VGS|),
*          drain at vtop - {{ vds }} V by its own source Vdp<k>
*    |VGS| 0 to {{ vdd }} V in {{ step }} V steps ({{ points }} points), written by wrdata
* b. source followers at {{ isq_follow }} A a square (a current source of {{ isq_follow }}*W/L from the
*    source to the far rail): nfet drain at vtop, bulk 0 V, gate gfn (Vgfn); pfet drain at 0 V,
*    bulk at vtop, gate gfp = vtop - Vgfp; |VGB| 0 to {{ follow_max }} V in {{ step }} V steps (own
*    sweeps, {{ follow_points }} points: at the cold corners the pfet follower needs |VGB| above
*    {{ vdd }} V to reach |VSB| = {{ vsb_hi }} V); n_vsb = dVG/dVS averaged over |VSB| {{ vsb_lo }} to {{ vsb_hi }} V
* c. passives, operating point and AC:
*    res_xhigh_po_0p69, res_xhigh_po_5p73 and res_high_po_0p35 at L = {{ res_lengths|join(' and ') }} um, {{ ires }} A through
*    each, r1 and the body terminal at 0 V;
*    cap_mim_m3_1 of {{ caps|map('join', 'x')|join(' and ') }} um, AC 1 V at {{ fac }} Hz, C = |I|/(2 pi f)
* d. pnp_05v5 W0p68L0p68 and W3p40L3p40, base and collector at 0 V, emitter fed with
*    {{ ipnp|join(' A and ') }} A
* e. stack drift: 4 nfet {{ stack_w }}/{{ stack_l }} in parallel against 4 in series, gates at vtop,
*    source {{ stack_vs }} V, drain {{ stack_vd }} V, bulk 0 V
* f. MOS capacitances (douprim.fitcaps), operating point only, nf=1:
*    gate: nfet and pfet W {{ gate_w }} um x L {{ gate_ls|join(' and ') }} um in strong inversion at VDS = 0
*          (nfet gate at vtop, drain, source, bulk at 0 V; pfet gate at 0 V, the rest at vtop)
*    junction: nfet and pfet off (VGS = 0), drain {{ vj }} V reverse to the bulk (nfet drain jn by Vjn,
*          pfet drain jp = vtop - {{ vj }} V by Vjp), ad/pd {{ junction_ad_pd }} um2/um
* Ideal elements (this bench only): every V and I source named above (Vjn, Vjp in f).
{{ header }}
Vtop vtop 0 {{ vdd }}
Vgn gn 0 dc 0
Vgp vtop gp dc 0
Vgfn gfn 0 dc 0
Vgfp vtop gfp dc 0

* a. the W/L grid
{% for d in grid %}
XMN{{ loop.index0 }} dn{{ loop.index0 }} gn 0 0 sky130_fd_pr__nfet_01v8 W={{ d.w }} L={{ d.l }} nf=1
Vdn{{ loop.index0 }} dn{{ loop.index0 }} 0 {{ vds }}
XMP{{ loop.index0 }} dp{{ loop.index0 }} gp vtop vtop sky130_fd_pr__pfet_01v8 W={{ d.w }} L={{ d.l }} nf=1
Vdp{{ loop.index0 }} vtop dp{{ loop.index0 }} {{ vds }}
{% endfor %}

* b. source followers at {{ isq_follow }} A a square
{% for d in grid %}
XFN{{ loop.index0 }} vtop gfn sn{{ loop.index0 }} 0 sky130_fd_pr__nfet_01v8 W={{ d.w }} L={{ d.l }} nf=1
IFN{{ loop.index0 }} sn{{ loop.index0 }} 0 {{ d.ifollow }}
XFP{{ loop.index0 }} 0 gfp sp{{ loop.index0 }} vtop sky130_fd_pr__pfet_01v8 W={{ d.w }} L={{ d.l }} nf=1
IFP{{ loop.index0 }} vtop sp{{ loop.index0 }} {{ d.ifollow }}
{% endfor %}

* c. passives
{% for l in res_lengths %}
XRX{{ l }} rx{{ l }} 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={{ l }}
IRX{{ l }} 0 rx{{ l }} {{ ires }}
XRW{{ l }} rw{{ l }} 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={{ l }}
IRW{{ l }} 0 rw{{ l }} {{ ires }}
XRH{{ l }} rh{{ l }} 0 0 sky130_fd_pr__res_high_po_0p35 l={{ l }}
IRH{{ l }} 0 rh{{ l }} {{ ires }}
{% endfor %}
{% for c in caps %}
XC{{ c[0] }} c{{ c[0] }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ c[0] }} l={{ c[1] }}
VC{{ c[0] }} c{{ c[0] }} 0 dc 0 ac 1
{% endfor %}

* d. PNPs, diode-connected
{% for q in pnps %}
XQ{{ loop.index0 }} 0 0 eq{{ loop.index0 }} {{ q.model }}
IQ{{ loop.index0 }} 0 eq{{ loop.index0 }} {{ q.i }}
{% endfor %}

* e. stack drift
Vspar spar 0 {{ stack_vs }}
Vdpar dpar 0 {{ stack_vd }}
{% for k in range(4) %}
XSP{{ k }} dpar vtop spar 0 sky130_fd_pr__nfet_01v8 W={{ stack_w }} L={{ stack_l }} nf=1
{% endfor %}
Vsser sser 0 {{ stack_vs }}
Vdser dser 0 {{ stack_vd }}
XSS0 dser vtop ns1 0 sky130_fd_pr__nfet_01v8 W={{ stack_w }} L={{ stack_l }} nf=1
XSS1 ns1 vtop ns2 0 sky130_fd_pr__nfet_01v8 W={{ stack_w }} L={{ stack_l }} nf=1
XSS2 ns2 vtop ns3 0 sky130_fd_pr__nfet_01v8 W={{ stack_w }} L={{ stack_l }} nf=1
XSS3 ns3 vtop sser 0 sky130_fd_pr__nfet_01v8 W={{ stack_w }} L={{ stack_l }} nf=1

* f. MOS capacitances
{% for d in gate_devices %}
{{ d.name }} {{ d.nets }} {{ d.model }} W={{ d.w }} L={{ d.l }} nf=1
{% endfor %}
Vjn jn 0 {{ vj }}
Vjp vtop jp {{ vj }}
{% for d in junction_devices %}
{{ d.name }} {{ d.nets }} {{ d.model }} W={{ d.w }} L={{ d.l }} nf=1 ad={{ d.ad }} pd={{ d.pd }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
op
{% for l in res_lengths %}
let r_xhigh_{{ l }} = v(rx{{ l }})/{{ ires }}
let r_high_{{ l }} = v(rh{{ l }})/{{ ires }}
let r_x5p73_{{ l }} = v(rw{{ l }})/{{ ires }}
print r_xhigh_{{ l }} r_high_{{ l }} r_x5p73_{{ l }}
{% endfor %}
{% for q in pnps %}
let veb_{{ q.name }} = v(eq{{ loop.index0 }})
print veb_{{ q.name }}
{% endfor %}
let i_stack_par = -i(vdpar)
let i_stack_ser = -i(vdser)
print i_stack_par i_stack_ser
{% for p in cap_prints %}
print {{ p }}
{% endfor %}
ac lin 1 {{ fac }} {{ fac }}
{% for c in caps %}
let c_mim_{{ c[0] }} = mag(i(vc{{ c[0] }}))/(2*pi*{{ fac }})
print c_mim_{{ c[0] }}
{% endfor %}
dc Vgn 0 {{ vdd }} {{ step }}
let vg = v(gn)
{% for d in grid %}
let id{{ loop.index0 }} = -i(vdn{{ loop.index0 }})
{% endfor %}
let npts_nfet = length(vg)
print npts_nfet
wrdata nfet.txt vg{% for d in grid %} id{{ loop.index0 }}{% endfor %}

dc Vgp 0 {{ vdd }} {{ step }}
let vg = v(vtop) - v(gp)
{% for d in grid %}
let id{{ loop.index0 }} = -i(vdp{{ loop.index0 }})
{% endfor %}
let npts_pfet = length(vg)
print npts_pfet
wrdata pfet.txt vg{% for d in grid %} id{{ loop.index0 }}{% endfor %}

dc Vgfn 0 {{ follow_max }} {{ step }}
let vg = v(gfn)
{% for d in grid %}
let vs{{ loop.index0 }} = v(sn{{ loop.index0 }})
{% endfor %}
let npts_nfol = length(vg)
print npts_nfol
wrdata nfol.txt vg{% for d in grid %} vs{{ loop.index0 }}{% endfor %}

dc Vgfp 0 {{ follow_max }} {{ step }}
let vg = v(vtop) - v(gfp)
{% for d in grid %}
let vs{{ loop.index0 }} = v(vtop) - v(sp{{ loop.index0 }})
{% endfor %}
let npts_pfol = length(vg)
print npts_pfol
wrdata pfol.txt vg{% for d in grid %} vs{{ loop.index0 }}{% endfor %}

.endc
.end
