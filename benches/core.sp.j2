* cci_core alone: operating point{% if tran %} and integration transient{% endif %}, corner {{ corner }}
* Own bench of douprim.corebench (a Jinja2 template it renders); not a bench of the specification.
* Ideal elements, all in this bench only (none is in the cell):
*   Vdd, Vss       the supply
*   Vout           holds the output at {{ vout }} V, the level the subtractor's input is to hold
*   IB1a, IB1b     the followers' currents, {{ ib1 }} uA each (the bias cell's, later)
*   Isnk1, Isnk2   the flipped followers' sinks, {{ isnk }} uA each
*   Itail          the tail mirror's reference, {{ itail }} uA drawn out of `itail` (the core's
*                  PMOS mirror M11:M12:M13 makes the pair's whole tail of {{ tail }} uA of it)
*   Bsrv, Bx, Cx, Rx  a servo that injects at `in` the DC current holding the output at
*                  I0 = {{ i0 }} uA: the core alone does not define its capacitor node's
*                  level; its integrator (Cx = 1 F) is frozen over the transient
{% if tran %}
*   Isq, Ioff      the test input: a 1 uA square (+1 uA, then -1 uA, 5 us each) from 2 us,
*   Vmeas          through a 0 V source that measures it
{% endif %}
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
* servo: iout = -I(Vout); x integrates (I0 - iout); 1 V at x injects 1 uA into `in`
Bx 0 x I = {{ i0 }}u + I(Vout)
Cx x 0 1
Rx x 0 1e9
Bsrv 0 in I = 1e-6 * V(x)
{% if tran %}
Isq 0 inx PULSE(0 2u 2u 10n 10n 5u 10u)
Ioff 0 inx PWL(0 0 2u 0 2.01u -1u)
Vmeas inx in 0
{% endif %}
.nodeset {{ nodeset }} v(x)=0
.option rshunt=1e15
.control
set num_threads=1
op
print {{ nodes | join(' ') }}
print i(vout) i(vdd) v(x)
{% for v in prints %}
print {{ v }}
{% endfor %}
{% if tran %}
tran 10n 32u
meas tran iout_up1 find i(vout) at=13u
meas tran iout_up2 find i(vout) at=16u
meas tran iout_dn1 find i(vout) at=18u
meas tran iout_dn2 find i(vout) at=21u
let iout = -i(vout)
let iin = i(vmeas)
wrdata integration.txt iout iin
{% endif %}
.endc
.end
