* cci_core alone in a lossy loop: two tones at {{ f1 }} and {{ f2 }} Hz, {{ amp }} uA each, corner {{ corner }}
* Own study bench of douprim.studies.core_study (a Jinja2 template it renders; `make core-study`);
* not a bench of the specification (design review, finding C4; architecture, sections 2.2 and 6).
* Ideal elements, all in this bench only (none is in the cell):
*   Vdd, Vss       the supply
*   Vout           holds the output at {{ vout }} V, the level the subtractor's input is to hold
*   IB1a, IB1b     the followers' currents, {{ ib1 }} uA each (the bias cell's, later)
*   Isnk1, Isnk2   the flipped followers' sinks, {{ isnk }} uA each
*   Itail          the tail mirror's reference, {{ itail }} uA drawn out of `itail`
*   Ffb            the lossy feedback: {{ gain }} times the output current's change (2 M, M = {{ m }})
*                  into `in` against the output, so the loop's corner is the block's f_u = 2 M K_core / 2 pi
*   Bx, Cx, Rx, Bsrv  a DC servo that injects at `in` the DC current holding the output at
*                  I0 = {{ i0 }} uA; its integral path equals the proportional feedback at {{ servo_hz }} Hz,
*                  the servo loop's crossover (at most 20 Hz); Rx leaks it below {{ leak_hz }} Hz, which
*                  holds its DC gain at 1000 A/A for the operating point
*   Itone1, Itone2 the two tones into `in`, {{ amp }} uA each (architecture 2.2: each core carries a
*                  1 uA tone of the block's input in full)
* The record: a transient at a fixed step of {{ step_ns }} ns, {{ settle_us }} us of settling, then
* {{ record_us }} us (a whole number of the tones' common period) written at that step by linearize.
* Convergence aid: .option rshunt=1e15 (1e15 ohm from every node to ground, 1 fA a volt): the xhigh_po
* degeneration strings left the first Newton step singular at the cold corners without it.
{{ header }}
.include {{ netlist }}
Xdut in out vc ib1a ib1b isnk1 isnk2 itail vdd vss cci_core
Vdd vdd 0 {vdd}
Vss vss 0 0
Vout out 0 {{ vout }}
IB1a vdd ib1a {{ ib1 }}u
IB1b vdd ib1b {{ ib1 }}u
Isnk1 isnk1 vss {{ isnk }}u
Isnk2 isnk2 vss {{ isnk }}u
Itail itail vss {{ itail }}u
* proportional feedback: I(Vout) = -iout, so Ffb injects -2M iout into `in`
Ffb 0 in Vout {{ gain }}
* servo: x integrates (I0 - iout); {{ servo_gain }} A per A s at x injects into `in`
Bx 0 x I = {{ i0 }}u + I(Vout)
Cx x 0 1
Rx x 0 {{ rx }}
Bsrv 0 in I = {{ servo_gain }} * V(x)
Itone1 0 in SIN(0 {{ amp }}u {{ f1 }} 0 0 0)
Itone2 0 in SIN(0 {{ amp }}u {{ f2 }} 0 0 0)
.nodeset {{ nodeset }} v(x)=0
.option rshunt=1e15
.control
set num_threads=1
op
print v(x) i(vout)
tran {{ step_ns }}n {{ stop_us }}u {{ settle_us }}u {{ step_ns }}n
linearize
let iout = -i(vout)
wrdata {{ record }} iout

.endc
.end
