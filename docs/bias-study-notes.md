# Bias cell: what was changed and why

The bias cell `cci_bias` (architecture, section 2.3; design review, findings R2, R7, C1 and C8)
is sized by the sizer's bias stage (bias sizing document, `docs/bias-sizing.md`, written by
`make size` or `python3 -m douprim.sizer --bias-only`) and simulated on its schematic alone (bias
study document, `docs/bias-study.md`) and feeding the two cores (core-on-bias document,
`docs/core-on-bias.md`); both studies run with `make bias-study`. This text says what the runs
changed in the design and why. Every figure names the run that made it.

## The card's temperature coefficient

Every deck header the project writes (`douprim.spice.header`) sets the xhigh_po sheet resistance
to the card's Rs (1 + tc1 (T - tnom) + tc2 (T - tnom)^2) at the deck's own temperature: ngspice
applies neither coefficient to the body, which is a voltage-dependent resistor. A plain
`.param` after the kit's line is ignored by ngspice 45; a line in the kit's own form (its GAUSS
term after the braces) is handled in the pass where the last definition wins, which is how the
header writes it. `tests/test_xhigh_tc.py` holds one 40 um xhigh_po_0p69 at -40, 27 and 85 C to
R(27 C)(1 + tc1 dT + tc2 dT^2) within 1% (it meets it within 0.013%), shows ngspice without the
restoration flat within 0.5%, and applies a patch that drops the restoration to a copy of the
package, on which the same check fails (-15.1% at -40 C, +15.5% at 85 C). The kit data were
refitted with it (`make fit`): only the xhigh_po columns moved; the core's sizes did not.

## Attempts

Three forms of the cell or the design were simulated with the cores; each is recorded here
with the run that judged it.

0. **An OTA per loop** (a 5-transistor OTA with a PMOS mirror load, an NMOS driver into the
   PMOS mirror's diode, a 22 x 22 um MiM at the OTA's output). Its operating point was right
   at all seven corners (a hand-written deck, then the generated cell through
   `douprim.biasbench.run_op`), but in the two cores' integration transient at tt
   (`python3 -m douprim.studies.core_on_bias --only tt` on that cell) the flat loop swung: the
   string node `y` between 0.09 and 1.77 V and icm up to 30 uA, so the cores' sinks jumped.
   The flat loop has two high-impedance nodes, the OTA's output and the 1.4 MOhm string, and a
   gain of about 20 after the OTA; a dominant pole at the OTA's output would have needed about
   100 pF. Replaced.
1. **Self-biased pairs, the core search's tail share 0.3 and C** (MiM 9 x 18.26 um). Each loop
   is an NMOS pair whose tail is twice the loop's own current; one drain is the mirror's diode,
   the other a matched dummy diode; the diode carries half the tail only with the pair
   balanced, so the loop holds its two inputs equal, and each loop has one high-impedance node.
   A 0.2 uA kick of 1 us into either diode settled within 0.5 mV in 1.2-1.9 us (flat loop,
   lightly ringing) and 2.5-4.6 us (PTAT loop) at tt, ff_hot_rclow, ss_cold_rclow and
   ff_cold_rchigh (a hand-written deck with the same devices); a MiM on `y` or on the flat tail
   only made it ring longer, so the cell has no compensation capacitor. On the two cores
   (`python3 -m douprim.studies.core_on_bias`, all seven corners): every region held, but f_u
   spanned 25.12 kHz (ff_cold_rchigh) to 47.05 kHz (ff_hot_rclow), a spread of 1.873 against
   the window's 1.857, and K_core was 0.884-0.963 of the sizer's (cold corners lowest). No C
   fits that spread.
2. **Tail share and C set by the bias stage on the simulated K** (the committed design). The
   core-on-bias study writes the simulated K_core over the sizer's per corner
   (`data/k_calibration.csv`); the bias stage multiplies its f_u by it, picks the tail share
   whose calibrated spread leaves the most room once centred among the cells that meet every
   other condition (0.5-0.8 leave more room, 1.8%, but the core's stack at the bias laws falls
   to 42-48 mV of the sizer's 50 at fs_hot and sf_cold; 0.4 leaves 1.0%), and scales the core's
   MiM (c_scale) so that the calibrated spread's geometric middle is the window's. A first pass
   gave 9 x 17.34 um (c_scale 0.8874) and f_u 28.55-51.54 kHz in the simulation, the
   calibration moved by at most 0.8%, and a second pass moved the MiM to 9 x 17.39 um (c_scale
   0.892, the value `make size` reproduces from scratch). Its simulation: f_u 28.39 kHz
   (ff_cold_rchigh) to 51.25 kHz (ff_hot_rclow), tt 38.08 kHz, every corner inside 28-52 kHz
   with 1.4% and 1.5% to spare; a third bias-only pass changes nothing.

## What stays open

- **The sizer's closed-form K_core** is 3.6-7% above the simulation at tt and the hot corners
  and 10.2-10.8% above it at ss_cold_rclow, ff_cold_rchigh and sf_cold (core-on-bias document,
  'sim / sizer'): past the 10% the issue asks at those three corners. The bias stage uses the
  simulated calibration instead; the cause of the cold corners' error (the fit's error at -40 C,
  the pair's n, the follower's slope) is not found. Listed as `todo:miss:sizer_k_cold`.
- **The room in the window** is 1.4-1.5% at the two ends; the cell's mismatch (the pairs'
  offsets, the tails' 2:1 ratios, the strings) is not simulated, and moves the PTAT current by
  about 1.3% per 1% of tail ratio.
- **NS2**, the start-up's sense, meant in triode once the cell runs, has 29-31 mV of ngspice's
  margin (|vdsat| - |vds|) at the cold corners, 78-80 mV by the ACM check; it carries only the
  trickle there.
- The cell's layout, its PNP and string generators (Part 2) and the signoff startup and line
  benches with the planted fault (Part 3) are not built.
