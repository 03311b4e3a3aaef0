* Two cci_core fed by cci_bias: operating point{% if tran %} and integration transient{% endif %}, corner {{ corner }}
* ---------------------------------------------------------------------------
* core_bias.sp.j2 the two cores on the bias cell
* ---------------------------------------------------------------------------
* Own bench of douprim.studies.core_on_bias (a Jinja2 template it renders); not a bench of the specification.
* Every bias current comes from cci_bias; no ideal current source is left. The card's xhigh_po body TC is
* restored in the header below (douprim.spice.header).
* Elements of this bench only (none is in a cell):
*   Vdd, Vss       the supply
*   Vouta, Voutb   hold each core's output at {{ vout }} V, the level the subtractor's input is to hold
*   Vicm           holds icm (the common-mode loop's reference, 2 I0) at {{ vicm }} V and measures it
*   Cw*            inside each core (its copy in the run folder, douprim.studies.parasitics.wired): the
*                  wiring between every pair of its nets from the core's own extraction (signoff
*                  extract; data/core_parasitics.csv), {{ wiring }}
*   Bxa, Cxa, Rxa, Bsrva (and ..b)  the servo at each core's input: it injects at `in` the DC current
*                  that holds the core's output at half of icm's current (what the common-mode loop will
*                  hold), clamped to +-5 uA (without the clamp the operating point's solver found false
*                  states with the servo far outside any real input and the xhigh_po strings at -1e4 V);
*                  its integrator (C = 1 F) is frozen over the transient
{% if tran %}
*   Isq, Ioff      the test input: a 1 uA square (+1 uA, then -1 uA, 5 us each) from 2 us, one floating
*   Vmeas          source from inb to ina (architecture 2.2: iin into core A, out of core B), through a
*                  0 V source that measures it
{% endif %}
* Convergence aid: .option rshunt=1e15 (1e15 ohm from every node to ground, 1 fA a volt): the xhigh_po
* degeneration strings left the first Newton step singular at the cold corners without it.
{{ header }}
.include {{ core }}
.include {{ bias }}
Xbias vdd vss ib1a_a ib1b_a isnk1_a isnk2_a itail_a ib1a_b ib1b_b isnk1_b isnk2_b itail_b icm cci_bias
Xa ina outa vca ib1a_a ib1b_a isnk1_a isnk2_a itail_a vdd vss cci_core
Xb inb outb vcb ib1a_b ib1b_b isnk1_b isnk2_b itail_b vdd vss cci_core
Vdd vdd 0 {vdd}
Vss vss 0 0
Vouta outa 0 {{ vout }}
Voutb outb 0 {{ vout }}
Vicm icm 0 {{ vicm }}
* servos: iout = -I(Vout); x integrates (icm/2 - iout); 1 V at x injects 1 uA into `in`
Bxa 0 xa I = -0.5 * I(Vicm) + I(Vouta)
Cxa xa 0 1
Rxa xa 0 1e9
Bsrva 0 ina I = 1e-6 * max(-5, min(5, V(xa)))
Bxb 0 xb I = -0.5 * I(Vicm) + I(Voutb)
Cxb xb 0 1
Rxb xb 0 1e9
Bsrvb 0 inb I = 1e-6 * max(-5, min(5, V(xb)))
{% if tran %}
Isq inb inx PULSE(0 2u 2u 10n 10n 5u 10u)
Ioff inb inx PWL(0 0 2u 0 2.01u -1u)
Vmeas inx ina 0
{% endif %}
* start values of the operating point (an initial guess only)
.nodeset {{ nodeset }} v(xa)=0 v(xb)=0
.option rshunt=1e15
.control
set num_threads=1
op
print {{ nodes | join(' ') }}
print i(vouta) i(voutb) i(vicm) i(vdd) v(xa) v(xb)
{% for v in prints %}
print {{ v }}
{% endfor %}
{% if tran %}
tran 10n 32u
meas tran ia_up1 find i(vouta) at=13u
meas tran ia_up2 find i(vouta) at=16u
meas tran ia_dn1 find i(vouta) at=18u
meas tran ia_dn2 find i(vouta) at=21u
meas tran ib_up1 find i(voutb) at=13u
meas tran ib_up2 find i(voutb) at=16u
meas tran ib_dn1 find i(voutb) at=18u
meas tran ib_dn2 find i(voutb) at=21u
meas tran iin_up find i(vmeas) at=14.5u
meas tran iin_dn find i(vmeas) at=19.5u
{% endif %}
.endc
.end
