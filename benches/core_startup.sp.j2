* cci_core alone: supply ramp from 0 V ({{ ramp }} s), corner {{ corner }}; second review, case 2
* Own study bench of douprim.corebench (a Jinja2 template it renders); not a bench of the specification.
* Ideal elements, all in this bench only:
*   Vdd            the supply, a ramp from 0 V to {vdd} in {{ ramp }} s starting at 1 us
*   Vout           holds the output at {{ vout }} V once the supply is up (ramps with it)
*   Bp, Bn         reference currents that scale with the supply (0 at 0 V, {{ unit }} uA at 1.8 V)
*   MP*, MN*       bench mirrors standing in for the bias cell's outputs (real devices, so
*                  every node stays within the rails during the ramp)
*   Bsrv, Bx, Cx, Rx  {% if loop %}a proportional-integral servo at `in` standing in for the block's
*                  DC loops (crossover near 5 kHz): it holds the output at I0 = {{ i0 }} uA{% else %}absent: no loop acts on the core{% endif %}

{{ header }}
.include {{ netlist }}
Xdut in out vc ib1a ib1b isnk1 isnk2 itail vdd vss cci_core
Vdd vdd 0 PWL(0 0 1u 0 {{ 1e-6 + ramp }} {vdd})
Vss vss 0 0
Vout out 0 PWL(0 0 1u 0 {{ 1e-6 + ramp }} {{ vout }})
* references: {{ unit }} uA at full supply; the bench mirrors' multipliers give the design's currents
Bp pb 0 I = {{ unit }}u * min(max(V(vdd), 0), 1.8) / 1.8
Bn vdd nb I = {{ unit }}u * min(max(V(vdd), 0), 1.8) / 1.8
XMPr pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
XMPa ib1a pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 mult={{ ib1_m }} m={{ ib1_m }}
XMPb ib1b pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 mult={{ ib1_m }} m={{ ib1_m }}
XMNr nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
XMN1 isnk1 nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 mult={{ isnk_m }} m={{ isnk_m }}
XMN2 isnk2 nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 mult={{ isnk_m }} m={{ isnk_m }}
XMNt itail nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 mult={{ tail_m }} m={{ tail_m }}
{% if loop %}
Bx 0 x I = ({{ i0 }}u + I(Vout)) * (V(vdd) > 1.7 ? 1 : 0)
Cx x 0 4e-10
Rx x 0 1e12
Bsrv 0 in I = 1e-6 * V(x) + 0.24 * ({{ i0 }}u + I(Vout)) * (V(vdd) > 1.7 ? 1 : 0)
{% else %}
Rin in 0 1e12
{% endif %}
.control
set num_threads=1
tran {{ step }} {{ stop }} uic
let iout = -i(vout)
wrdata startup.txt v(vc) iout v(isnk2) v(vdd)
meas tran vc_end find v(vc) at={{ stop }}
meas tran iout_end find iout at={{ stop }}
.endc
.end
