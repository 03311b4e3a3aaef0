# Core operating point: the stack budget of `cci_core` at 1.8 V

Design-review finding R1: the dissertation's core (its section 2.2, Fig. 4) ran at
+-0.6 V with 0.36 V thresholds, and on SKY130 at 1.8 V its stack does not fit. This
document records the topology chosen for headroom, the hand sizes, the operating point
of the schematic at the corners, the integration transient, and the R-C extraction
probe of design-review finding R6.

Every figure below comes from one of these runs (all on the schematic netlist
`cells/cci_core.spice`, ideal bias sources in the bench only):

| run | command | output |
|---|---|---|
| operating point, seven corners; transient at tt | `make core-bench` (`python3 -m douprim.corebench`) | `docs/core-op-table.md`, `docs/core-integration.png` (generated) |
| power-up study (second review, case 2) | `make core-startup` (`python3 -m douprim.corebench --startup`) | `docs/core-startup.md` (generated) |
| extraction probe | `make probe` (`bash tests/probe/run.sh`) | `tests/probe/RESULT.md` |

The same operating point at tt, ss_cold_rclow and ff_hot_rclow, and the slope against the
hand figure, are held by `tests/test_core_op.py` in `make test`.

## The core

Numbering as the specification's (architecture 2.1): M1 is the triode input, M2 the
output device.

| device | role | built as | region |
|---|---|---|---|
| M1 | input device, gate at VDD, carries iin | 4 units nfet 0.5/10 in parallel (W/L 0.2) | triode |
| M2 | output device, gate at VDD, carries iout | 4 units nfet 0.5/10 in series (W/L 1/80) | saturation (drain-end unit) |
| M3, M4 | matched followers, gates on vc, sources on M2's and M1's sources | nfet 8/1 | saturation |
| M5, M6 | shunts of the two flipped-follower loops, from VDD into the sources of M2 and M1, gates on M3's and M4's drains | pfet 8/0.5, n-well on vdd | saturation |
| M7, M8 | PMOS pair sensing vDS of M1 (M7's gate on M1's drain, M8's on its source) | pfet 8/1, 2 units a side, ABBA, own n-well on the tail | saturation |
| M9, M10 | NMOS mirror load, output into vc | nfet 1/8 | saturation |
| C1 | integration capacitor, vc to vss | 16 cap_mim_m3_1 units of 10 x 10 um, 3.2 pF nominal | |

Ports: `in out vc ib1a ib1b isnk1 isnk2 itail vdd vss`. The bias cell (not built yet)
delivers ib1 = 0.5 uA into ib1a and ib1b, sinks isnk = 3 uA from isnk1 and isnk2
(the sources of M1 and M2) and delivers 1 uA into itail; the subtractor (not built
yet) holds `out`. With iin > 0 into `in`, vDS1 > 0 turns M7 down, vc falls, both
sources follow it down and iout rises: the core integrates with a positive sign,
diout/dt = +K_core iin.

The ratio is output over input, (W2/L2)/(W1/L1) = (1/80)/(1/5) = 1/16, and it is exact
in the long-channel model at every inversion level: M1 and M2 are built from one unit,
their gates are both at VDD and their sources are held at one potential by the matched
followers M3/M4, so both see the same VP - VS (architecture 2.1). VGG below VDD was not
used.

## Topology choices for headroom at 1.8 V

Numbers in this section are from `docs/core-op-table.md` (run `make core-bench`)
unless a hand calculation is named.

1. **The sources of M1 and M2 sit low, at 0.16-0.43 V.** With its gate at VDD, M2's source
   is VDD - VGS2. M2 is made long and deeply inverted (W/L 1/80 at I0 = 0.9 uA), so that
   VGS2 is 1.37-1.64 V over the seven corners and VS = 0.16-0.43 V. A low VS is what the
   rest of the stack needs (points 2 and 3); its price is M2's area and a VS that moves
   with M2's current (in strong inversion VGS2 grows with the square root of the
   current), which matters once the bias currents move with temperature (open, below).
2. **A PMOS input pair, in its own n-well tied to the tail.** The pair's inputs are M1's
   drain and source, both near VS. An NMOS pair's tail would sit at VS - VGS7, below
   0 V (hand: 0.16-0.43 V minus an NMOS VGS of 0.45-0.6 V). With a PMOS pair the tail sits
   at VS + VSG7 = 0.97-1.53 V. This kit's pfet_01v8 has a high threshold (ngspice's vth of
   M7: 0.90-1.18 V), so the tail leaves 0.27 V for the tail source at sf_cold and 0.39 V at
   ss_cold_rclow; the n-well on the tail (no body effect) keeps the tail lower than an
   n-well on VDD would. The pair drives vc through an NMOS mirror (M9/M10).
3. **Folded flipped followers.** In the dissertation's form the sink of each follower
   loop is an NMOS whose gate is the follower's drain, so the follower saturates only if
   that sink's VGS exceeds VS + vdsat3. Here the loop is folded: a fixed sink (isnk, from
   the bias cell) holds each source node's current, and a PMOS shunt (M5, M6) from VDD,
   driven by the follower's drain, supplies whatever the node needs (isnk - ib1 - iout at
   M2's source, isnk - ib1 - iin at M1's). The follower's drain then sits at
   VDD - VSG5 = 0.64-1.0 V, far above VS, and the margins of M3/M4 are 176-758 mV. The sinks
   must carry ib1 plus the largest iout (at M2's source) or iin (at M1's): 3 uA holds
   0.5 uA + 2 uA with 0.5 uA to spare. The dissertation's form was tried only in an
   early exploration, with M2 shorter and VS higher, where it could not hold M3
   saturated; that exploration is not kept, and at the final, lower VS the dissertation's
   form was not simulated.
4. **The output needs 1.2 V or more.** M2's drain-end unit saturates when `out` is above
   about 1.1 V (its drain-end margin is 253-396 mV with `out` at 1.4 V). A PMOS diode at the
   subtractor's input would drop this kit's 1.0-1.3 V of VSG and leave `out` near 0.6 V:
   the subtractor needs a low-voltage (level-shifted or regulated) input. The bench holds
   `out` at 1.4 V with an ideal source; the subtractor's requirement is a pending row.
5. **Mirror load sized for the systematic offset.** M9/M10 at W/L 1/8 put the diode's
   drain (0.69-0.78 V) near vc (0.69-1.09 V), so the DC current the servo must inject to
   balance the pair stays within 6-70 nA over the corners.

## Operating point at the corners

`docs/core-op-table.md` has the node voltages, currents and every transistor's margin to
its intended region by ngspice's own vdsat, at all seven locked corners (the issue asks
for tt, ss_cold_rclow and ff_hot_rclow). Every margin is positive. The smallest:

| corner | smallest margin |
|---|---|
| tt | M7, +295 mV |
| ss_cold_rclow | M4, +301 mV |
| ff_hot_rclow | M7, +231 mV |
| sf_cold | M4, +176 mV |
| fs_hot | M8, +158 mV |

The core draws 6.1 uA from the supply at every corner (from ideal sources). The bench's
servo injects the DC input current that holds the output at I0 = 0.9 uA; the core alone
has no DC definition of vc (architecture 2.4), which the block's loops give later.

What the bias cell must then meet (from the same table): its sinks must saturate with
their drains at 0.16 V (ss_hot_rchigh), and its tail source with 0.27 V across it
(sf_cold).

## Integration

![integration transient](core-integration.png)

A 1 uA square input (+1 uA, then -1 uA, 5 us each) at tt makes the output ramp up and down
(run `make core-bench`, transient at tt). The slope is 0.129 uA/us for +1 uA and 0.133 uA/us
for -1 uA, i.e. K_core = 1.29e5 and 1.33e5 /s.

By hand, K_core = [(W2/L2)/(W1/L1)] Gm/(nC) with the ratio 1/16 from the sizes, Gm = 8.74 uS
(the pair's gm at the operating point, both M7 units), n = 1.209 (the follower M3's
(gm + gmbs)/gm: its source moves 1/n of its gate) and C = 3.2 pF (16 x 100 um2 at the
nominal 2 fF/um2) gives 1.41e5 /s. Simulated over hand: 0.915. A weak-inversion estimate of
Gm, (1 uA / 2)/(1.3 phi_t) = 14.9 uS, would be 1.7 times high: the pair runs in moderate
inversion (gm/ID 17.5 /V). With M = 1 in the subtractor, f_u = 2 K_core / 2 pi = 41 kHz
from the simulated slope; the sizer sets M, C and the currents for the specification's
28-52 kHz window.

## From power-up (second review, case 2)

`docs/core-startup.md` (run `make core-startup`): with the capacitor empty and the supply
ramped from 0 V, the core leaves its power-up state by itself: the PMOS pair's gates sit
near 0 V, so it conducts, and M10 cannot sink at vc = 0 V, so vc charges. Left alone,
though, it settles at the pair's own balance (vc 0.69-0.78 V, iout 1.09-1.43 uA), not the
running state: the core has no DC definition of its own. With a loop standing in for the
block's DC loops (a PI servo at `in`, crossover near 5 kHz), vc and iout reach 2% of the
running values 31-82 us after a 1 ms ramp and 224-327 us after a 10 us ramp. So the
block's start-up depends on its common-mode and lossy loops, and it can take longer than
the bias cell: the startup bench must judge both cores' vc and output currents, not only
the bias currents (pending row `todo:bench:startup_core_states`).

## Extraction probe (design-review R6)

`tests/probe/` draws one nfet_01v8 (1/0.5), one res_xhigh_po_0p69 (3 um long) and one
pnp_05v5 W0p68L0p68 with Magic's generators in a small cell and runs `signoff extract`
with `parasitics = "rc"` and `"c"` (run `make probe`; record in `tests/probe/RESULT.md`).
Both extractions work: exit 0, netgen "Circuits match uniquely", 3 devices; "rc" adds 24
resistors (the substrate rings, on li and tap, reach up to 119 kOhm) to the same 9
capacitors (3.80 fF) as "c"; each extraction took about 1.5 s. So R-C extraction of a
cell with a PNP and an xhigh_po resistor works with this signoff and Magic, and the top
cell can keep `parasitics = "rc"`; the fallback of architecture 5 (`extracted = "path"`)
is not needed on this evidence. The probe is small: a 256-unit MiM or the whole top cell
was not tried.

## Not run here, and open

- Bias currents are ideal and nominal. The bias cell's currents move 0.57-1.61 of nominal
  over the corners with the card's TC (architecture 2.3); VS moves with M2's current, and
  the currents' spread was not simulated on the core (the sizer's issue).
- The output was held at 1.4 V only; the swing of `out` with the signal and the clipping
  of a class-A output at 2 M I0 (second review, case 1) are not simulated.
- No mismatch, no noise, no linearity run; the pair's and M1's nonlinearity and the
  offset/area trade (design-review R3) are the sizer's.
- The sizes are by hand; the ACM fit and sizer (architecture 3) replace them.
