* cci_core alone: its output current swept {{ start }}-{{ stop }} uA in {{ step }} uA steps, corner {{ corner }}, bias case {{ case }}
* Own study bench of douprim.studies.core_study (a Jinja2 template it renders; `make core-study`);
* not a bench of the specification (design review, findings C1, C2 and C8; second review, case 1).
* Ideal elements, all in this bench only (none is in the cell):
*   Vdd, Vss       the supply
*   Vout           holds the output at {{ vout }} V, the level the subtractor's input is to hold
{% if mirrors %}
*   Iflat, Iptat   two reference currents: the flat one {{ flat_ref }} uA ({{ flat }} x nominal) and the
*                  tail's PTAT one {{ ptat_ref }} uA ({{ tail }} x nominal); everything the core takes is
*                  mirrored from them by transistors (MN*, MP*), the form of the bias cell's outputs:
*                  nfet {{ nw }}/{{ nl }} and pfet {{ pw }}/{{ pl }} units of {{ unit }} uA at nominal (multiplier m)
{% else %}
*   IB1a, IB1b     the followers' currents, {{ ib1 }} uA each
*   Isnk1, Isnk2   the flipped followers' sinks, {{ isnk }} uA each
*   Itail          the tail mirror's reference, {{ itail }} uA drawn out of `itail`
{% endif %}
*   Iset, Fx, Rx, Bsrv  a DC servo that injects at `in` the DC current holding the output at the
*                  swept value of Iset (gain 1000 A/A)
* The sweep runs in two halves from the output's operating point ({{ mid }} uA, its first point, where the
* start values below hold) down to {{ start }} uA and up to {{ stop }} uA: from its far end the first point
* of one sweep landed on a false state (tail nodes at -5 kV) at two corners of the bias spread. Two more
* sweeps run from each far end back to the middle: where a point of the first two lands on a state with a
* node outside the rails, the study takes that point from these instead, when it is inside them there (with
* the followers at 1.5 uA a sweep from the middle jumped to such states, `in` above vdd, mid-range).
* Convergence aid: .option rshunt=1e15 (1e15 ohm from every node to ground, 1 fA a volt): the xhigh_po
* degeneration strings left the first Newton step singular at the cold corners without it.
{{ header }}
.include {{ netlist }}
Xdut in out vc ib1a ib1b isnk1 isnk2 itail vdd vss cci_core
Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {{ vout }}
{% if mirrors %}
Iflat 0 nf {{ flat_ref }}u
Iptat 0 np {{ ptat_ref }}u
XMNf nf nf vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }}
XMNp np np vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }}
XMN1 isnk1 nf vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }} mult={{ isnk_m }} m={{ isnk_m }}
XMN2 isnk2 nf vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }} mult={{ isnk_m }} m={{ isnk_m }}
XMNt itail np vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }} mult={{ tail_m }} m={{ tail_m }}
XMNb pb nf vss vss sky130_fd_pr__nfet_01v8 W={{ nw }} L={{ nl }} mult={{ ib1_m }} m={{ ib1_m }}
XMPb pb pb vdd vdd sky130_fd_pr__pfet_01v8 W={{ pw }} L={{ pl }} mult={{ ib1_m }} m={{ ib1_m }}
XMPa ib1a pb vdd vdd sky130_fd_pr__pfet_01v8 W={{ pw }} L={{ pl }} mult={{ ib1_m }} m={{ ib1_m }}
XMPc ib1b pb vdd vdd sky130_fd_pr__pfet_01v8 W={{ pw }} L={{ pl }} mult={{ ib1_m }} m={{ ib1_m }}
{% else %}
IB1a vdd ib1a {{ ib1 }}u
IB1b vdd ib1b {{ ib1 }}u
Isnk1 isnk1 vss {{ isnk }}u
Isnk2 isnk2 vss {{ isnk }}u
Itail itail vss {{ itail }}u
{% endif %}
* servo: x carries Iset - iout into 1 GOhm (I(Vout) = -iout); 1 V at x injects 1 uA into `in`
Iset 0 x {{ mid }}u
Fx 0 x Vout 1
Rx x 0 1e9
Bsrv 0 in I = 1e-6 * V(x)
.nodeset {{ nodeset }}
.option rshunt=1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {{ saves | join(' ') }}
dc Iset {{ mid }}u {{ start }}u -{{ step }}u
let iout = -i(vout)
let idd = -i(vdd)
wrdata {{ record_lo }} iout idd {{ columns | join(' ') }}
dc Iset {{ mid }}u {{ stop }}u {{ step }}u
let iout = -i(vout)
let idd = -i(vdd)
wrdata {{ record_hi }} iout idd {{ columns | join(' ') }}
dc Iset {{ start }}u {{ mid }}u {{ step }}u
let iout = -i(vout)
let idd = -i(vdd)
wrdata {{ record_lo_back }} iout idd {{ columns | join(' ') }}
dc Iset {{ stop }}u {{ mid }}u -{{ step }}u
let iout = -i(vout)
let idd = -i(vdd)
wrdata {{ record_hi_back }} iout idd {{ columns | join(' ') }}
.endc
.end
