* Two cci_core fed by cci_bias: small-signal AC of H = M (iA - iB) / iin, corner {{ corner }}
* ---------------------------------------------------------------------------
* core_ac.sp.j2   balanced AC bench of the two cores
* ---------------------------------------------------------------------------
* Own bench of douprim.studies.core_ac (a Jinja2 template it renders); not a bench of the specification.
* Every bias current comes from cci_bias; no ideal current source feeds a core. The card's xhigh_po body
* TC is restored in the header below (douprim.spice.header).
* Core A is cci_core_lb: cci_core with the gates of M6 (the follower loop at M1's source, node ib1b) and
* of M5 (the loop at M2's source, node ib1a) on ports of their own, joined to ib1b and ib1a through the
* loop-break probes; at DC and with the probes' AC at 0 it is cci_core.
* Elements of this bench only (none is in a cell):
*   Vdd, Vss       the supply
*   Vouta, Voutb   hold each core's output at {{ vout }} V (the subtractor's input level) and measure iout
*   Vicm           holds icm (the common-mode loop's reference, 2 I0) at {{ vicm }} V and measures it
*   Cw*            inside each core (its copy in the run folder, douprim.studies.parasitics.wired): the
*                  wiring between every pair of its nets from the core's own extraction (signoff
*                  extract; data/core_parasitics.csv), {{ wiring }}
*   Bxa, Cxa, Rxa, Bsrva (and ..b)  the servo at each core's input: it injects at `in` the DC current
*                  that holds the core's output at half of icm's current, clamped to +-5 uA; its
*                  integrator is Cxa = 1 F, and a second sweep with Cxa = Cxb = 1e12 F (the servo frozen)
*                  shows that it does not act on the AC above 1 kHz
*   Iin            the test input: one floating source from inb to ina, AC 1 (architecture 2.2: iin
*                  into core A, out of core B), 0 A at DC; AC 0 in the loop-break sweeps
*   Cr_*           routing capacitance on isnk1, isnk2, ib1a and ib1b of both cores: {{ croute }} F, set
*                  only for the sweeps named `route` (the first sweeps have none)
*   Izcl           a current source into core A's isnk1: 0 A at DC and AC 0, except in the closed-loop run
*                  (the impedance at isnk1 by AC 1 A, and a {{ step_na }} nA step at {{ step_us }} us with a 1 ns edge)
*   Vlb_*, Ilb_*   the loop-break probes of douprim.measure.loopgain (0 V and 0 A at DC; AC 0 except
*                  in their own two sweeps)
* Convergence aid: .option rshunt=1e15 (1e15 ohm from every node to ground, 1 fA a volt): the xhigh_po
* degeneration strings left the first Newton step singular at the cold corners without it.
* Convergence aids: the .nodeset below (start values of every inner net of both cores, of the bias
* cell's loops and of its strings' inner nodes: an initial guess only) and the servo's clamp. The study
* checks the operating point against the running state (supply current and node range) and fails a false
* one (design review D6).
{{ header }}
.include {{ core }}
.include {{ core_lb }}
.include {{ bias }}
Xbias vdd vss ib1a_a ib1b_a isnk1_a isnk2_a itail_a ib1a_b ib1b_b isnk1_b isnk2_b itail_b icm cci_bias
Xa ina outa vca ib1a_a ib1b_a isnk1_a isnk2_a itail_a vdd vss ib1a_ga ib1b_ga cci_core_lb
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
Iin inb ina DC 0 AC 1
Izcl 0 isnk1_a DC 0 AC 0 PWL(0 0 {{ step_us }}u 0 {{ step_us + 0.001 }}u {{ step_na }}n)
{% for n in routed %}
Cr_{{ n }} {{ n }} 0 1e-21
{% endfor %}
{{ probes }}
* start values of the operating point (an initial guess only{{ start_note }})
.nodeset {{ nodeset }} v(xa)=0 v(xb)=0
.option rshunt=1e15
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
print {{ nodes | join(' ') }}
print i(vouta) i(voutb) i(vicm) i(vdd) v(xa) v(xb)
{% for v in prints %}
print {{ v }}
{% endfor %}
{% if analyses %}
* 1. H
ac dec {{ ppd }} {{ fstart }} {{ fstop }}
let h = {{ m_sub }} * (i(voutb) - i(vouta))
wrdata h.dat h
* 1a. the nodes that the hand poles are judged against, on to {{ pole_fstop }} Hz
ac dec {{ ppd }} {{ fstart }} {{ pole_fstop }}
wrdata poles.dat {{ ac_nodes | join(' ') }}
* 2. the servos frozen: H again
alter cxa 1e12
alter cxb 1e12
ac dec {{ ppd }} {{ fstart }} {{ fstop }}
let h = {{ m_sub }} * (i(voutb) - i(vouta))
wrdata h_frozen.dat h
alter cxa 1
alter cxb 1
* 3. the follower loops broken, no routing capacitance (the input source at AC 0)
alter @iin[acmag]=0
{{ loops_bare }}
alter @iin[acmag]=1
* 4. the routing capacitance on: H and the loops again
{% for n in routed %}
alter cr_{{ n }} {{ croute }}
{% endfor %}
ac dec {{ ppd }} {{ fstart }} {{ fstop }}
let h = {{ m_sub }} * (i(voutb) - i(vouta))
wrdata h_route.dat h
alter @iin[acmag]=0
{{ loops_route }}
{% endif %}
{% if closed %}
* 5. the loops closed: the impedance at isnk1 (the input source at AC 0), then the step into isnk1
alter @iin[acmag]=0
alter @izcl[acmag]=1
ac dec {{ ppd }} {{ fstart }} {{ pole_fstop }}
wrdata zcl.dat v(isnk1_a)
alter @izcl[acmag]=0
tran {{ tstep_ns }}n {{ tstop_us }}u 0 {{ tstep_ns }}n
wrdata step.dat v(ib1b_a)
{% endif %}
.endc
.end
