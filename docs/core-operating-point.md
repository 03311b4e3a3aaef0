# Core operating point: `cci_core` as the sizer drew it

Design-review finding R1: the dissertation's core (its section 2.2, Fig. 4) ran at +-0.6 V
with 0.36 V thresholds, and on SKY130 at 1.8 V its stack does not fit. The first cell was sized
by hand for headroom; it is now sized by the ACM sizer (core sizing document), whose closed
forms chose a degenerated pair (design review R3, C4, C5), and re-sized where the core study's
simulation said so (core study notes). This document records the sized
core's topology, its operating point on the schematic at the corners, the integration
transient against the sizer and the hand calculation, the power-up study and the R-C
extraction probe of finding R6.

Every figure below comes from one of these runs (all on the schematic netlist
`cells/cci_core.spice`, ideal bias sources in the bench only):

| run | command | output |
|---|---|---|
| sizing (closed forms, no simulation) | `make size` (`python3 -m douprim.sizer`) | `design/integrator.toml`, `docs/core-sizing.md` (generated) |
| operating point, seven corners; transient at tt | `make core-bench` (`python3 -m douprim.corebench`) | `docs/core-op-table.md`, `docs/core-integration.png` (generated) |
| region check against ngspice's vdsat | `make region-check` | `docs/region-check.md` (generated) |
| power-up study (second review, case 2) | `make core-startup` (`python3 -m douprim.corebench --startup`) | `docs/core-startup.md` (generated) |
| extraction probe | `make probe` (`bash tests/probe/run.sh`) | `tests/probe/RESULT.md` |

`tests/test_core_op.py` holds the operating point at tt, ss_cold_rclow and ff_hot_rclow and the
slope against the hand figure; `tests/test_sizer_sim.py` holds the sizer's f_u against the
simulated core at tt and the sense of W2; both run in `make test`. IM3, the offset, the swing
and the bias spread are the core study's (`make core-study`, core study document).

## The core

Numbering as the specification's (architecture 2.1): M1 is the triode input, M2 the output
device. Sizes are the design file's (the sizer's output; the core sizing document gives them
with their reasons).

| device | role | region |
|---|---|---|
| M1 | input device, gate at VDD, carries iin; units of nfet 0.5/8 in parallel | triode |
| M2 | output device, gate at VDD, carries iout; the same unit in series | saturation (drain-end unit) |
| M3, M4 | matched followers, gates on vc, sources on M2's and M1's sources | saturation |
| M5, M6 | PMOS shunts of the folded flipped followers, from VDD into the sources of M2 and M1 | saturation |
| M7, M8 | PMOS pair sensing vDS1 (M7's gate on M1's drain, M8's on its source), ABBA | saturation |
| R1a, R1b | res_xhigh_po_5p73 strings between the pair's sources; their midpoint tm carries the pair's n-well | |
| M11, M12, M13 | PMOS tail mirror 1:8:8, M12 into M7's source and M13 into M8's (a split tail); the reference is drawn out of `itail` | saturation |
| M9, M10 | NMOS load mirror, output into vc (short: its pole past 5 MHz, design review D1) | saturation |
| C1 | MiM from vc to vss | |

Ports: `in out vc ib1a ib1b isnk1 isnk2 itail vdd vss` (unchanged). The bias cell (not built
yet) delivers ib1 into ib1a and ib1b, sinks isnk from isnk1 and isnk2 and draws the tail
mirror's reference out of itail; the subtractor (not built yet) holds `out`. With iin > 0 into
`in` the core integrates with a positive sign, diout/dt = +K_core iin.

## Topology choices for headroom and the trade

1. **The sources of M1 and M2 sit low.** M2 is long and deeply inverted (i_f about 400 at I0),
   so VS = VDD - VGS2 is 0.24-0.48 V over the seven corners at I0 (`docs/core-op-table.md`). Its
   price is that VS moves with M2's current (design review C1): the core study sweeps the output
   at every corner and at both ends of the bias spread (VS 0.14-0.54 V there).
2. **A PMOS input pair**, as in the first cell: an NMOS pair's tail would sit below 0 V.
3. **Folded flipped followers**, as in the first cell: fixed sinks at the two source nodes, PMOS
   shunts M5/M6 from VDD. The sinks carry ib1 plus the two tones' 2 uA peak at the low end of
   the flat spread (the folded form of the dissertation's eq. 19).
4. **A degenerated pair** (design review C4, C5; the core sizing document compares the forms).
   The string R1 between the pair's sources sets Gm = gm / (1 + n gm R/2) (n the source's body
   slope, since the sources move against the well on the string's midpoint), widens the linear
   range by D^1.5. The first cell's string was res_high_po, outside the device set (design review
   D3); the re-sized core's is res_xhigh_po, whose TC (the card's, restored in every deck) Gm now
   follows as the tail does, and the tail is all VEB/R (share 1), the only shares from 0.8 up
   leaving f_u room in the window. The re-size (core re-size notes) took a split tail: M12 and M13
   feed the two sources, the string between them carries only their difference, and the tail node
   sits no higher than the sources (the common tail's node is I7 R/2 above them); its price is the
   two tail sources' mismatch through R1 (20.6 nA of the core's 104.5 nA at 3 sigma, core study).
   Simulated on the bias cell with vc's extracted wiring, f_u spans 29.2-49.8 kHz by the AC
   crossing (core AC document).
5. **The output needs 1.2 V or more at VDD 1.8 V** (unchanged): the subtractor needs a low-voltage
   input; the bench holds `out` at 1.4 V. M2's gate is at VDD, so its source follows VDD and the
   level M2's drain needs rises with VDD. At 1.98 V, 1.2 V is not enough at ff_hot_rclow and
   fs_hot. The subtractor's input is then referenced to VDD.

## Operating point at the corners

`docs/core-op-table.md` has the node voltages, currents and every transistor's margin by
ngspice's own vdsat at all seven locked corners, with every bias current at its nominal value
from ideal sources and the output at I0 = 1.25 uA: every region holds at every corner (least
margin +134 mV, M12 at sf_cold; `make core-bench` on the re-sized core). The core draws
9.4-9.5 uA from the supply over the corners (ideal sources; the output's 1.25 uA comes through
`out`). The swing and
the bias spread with transistor mirrors are the core study's (core study document).

## Integration

![integration transient](core-integration.png)

A 1 uA square input (+1 uA, then -1 uA, 5 us each) at tt (`make core-bench`): K_core =
5.51e4 /s for +1 uA and 5.30e4 /s for -1 uA. By hand (the ngspice operating point's gm and gmbs
of M7, R1 and C from the kit's values at tt, n from M3's gm and gmbs): 5.70e4 /s, simulated over
hand 0.967. The sizer predicts f_u = 37.2 kHz at tt; the simulated slopes give 2 M K_core / 2 pi
= 34.4 kHz (M = 2), 7.5% below (`tests/test_sizer_sim.py` holds 20%; pending
`todo:core:fu_centring`). Doubling W2 in a copy of the design raises the simulated K (the same
test).

A first sizing with 32/1 followers rang: the flipped follower at M1's source oscillated at
about 3 MHz, 0.7 V peak to peak on isnk1, while -1 uA flowed (its shunt M6 then carries the
most current), and the two slopes differed by 44%. The closed forms do not model that loop;
the sizer keeps the followers at 16/1 or less (it chose 8/1) and the pair's gate at 256 um2 a
side or less. Pending: `todo:core:follower_loop_stability`.

## From power-up (second review, case 2)

`docs/core-startup.md` (`make core-startup`): left alone, the core settles at the pair's own
balance (vc 0.49-0.61 V, iout 2.38-2.76 uA), not the running state; with a loop standing in for
the block's DC loops (a PI servo at `in`) vc and iout reach 2% of the running values
242-452 us after the ramp. The startup bench must judge both cores' vc and output currents
(pending `todo:bench:startup_core_states`).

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

- Bias currents are ideal in the core bench; the swing sweep, the bias spread with transistor
  mirrors, IM3 and the offset are the core study's (core study document); the bias cell is not
  built.
- The output was held at 1.4 V only.
- The follower loops' stability has no loop analysis (the core study's transients at every
  corner only).
