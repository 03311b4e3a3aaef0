# The core's follower loops compensated: what changed and why

These notes give the reasons behind the compensated core. The figures come from the generated
documents named in each section and from the runs named there; a figure marked "one-off" comes from
an exploration run once on copies of the core while the design was chosen, with the scripts kept
outside the project.

## 1. The change

The core (`cci_core`) keeps every size the sizer chose in the re-size for bandwidth. Four things
changed:

| part | before | now |
|---|---|---|
| each flipped-follower loop (M4/M6 on isnk1, M3/M5 on isnk2) | no compensation | a Miller MiM of 0.51 pF (15.8 x 15.8 um, CC1, CC2) from the PMOS gate node to the follower's source, in series with a 14.5 kOhm xhigh_po (0.69 x 5 um, RZ1, RZ2) |
| the followers' current ib1 and the sinks' current | 0.5 uA and 3.25 uA | 1.5 uA and 5.25 uA (the bias cell's outputs follow) |
| the pair's degeneration (R1a + R1b, ta to tb) | no capacitor | a MiM of 0.41 pF across it (14.1 x 14.1 um, CB1) |
| the core's wiring in its benches | vc's 1.41 pF as one capacitor | every pair of nets from the drawn core's extraction, 125 pairs, inside each core's copy |

The compensation was chosen by the follower compensation study (`make follower-comp`, follower
compensation document); the sizer builds it into the core from `data/follower_comp.toml`, and
`make size` writes the same core as before with these parts and currents added (the search's other
choices, the MiM's side aside, are unchanged). The drawn core grew from 66,451 to 71,278 um2
(`signoff run`, figure `cci_core.area_um2`), and the two cores and the bias cell draw 7.8 uA more
at tt (core AC document, 'Operating point': 29.04 uA against 21.26 uA before).

## 2. Every pair of the wiring in the benches

The core benches used to add the extracted wiring of vc alone. The extraction is now kept as the
capacitance between each pair of the core's nets (a net and a supply included), matched to the
schematic's names (the resistor strings' inner nodes, which Magic names itself, by walking the
strings from their named ends), and the core AC, core-on-bias and core studies put each pair as one
capacitor inside their copy of the core. A bench copy that lacks any pair of the table fails
(`douprim.studies.parasitics.check`, `tests/test_parasitics.py`).

Kept as pairs, the wiring costs far more than the per-net totals to ground that the design review
used (finding E3). One-off, on the core as drawn before this change and without compensation:

| wiring in the bench | largest deviation of H to 2 MHz, ss_hot_rchigh |
|---|---:|
| vc's 1.41 pF alone (as before) | -0.40 dB |
| every net's total to ground (design review E3) | -0.67 dB |
| every pair as drawn | -1.93 dB |

The difference was the coupling into the follower loops' gate nodes. ib1a (M5's gates) reaches the
output through M5, isnk2 and M2 with no filtering, so 3.4 fF between the d8 and ib1a spines,
which the floor plan had put side by side, alone moved H at 2 MHz by 0.41 dB (one-off). Two
floor-plan changes took most of it away:

- the bottom group (M1, M2, M9/M10) now sits under the spines, with short tracks (d8's wiring went
  from 138 to 115 fF, `in`'s from 154 to 111 fF, isnk1's from 181 to 144 fF);
- the spines of ib1a, z2, ib1b and z1 come first, each between quiet nets (vdd, itail), so no signal
  spine runs beside a gate node (one-off: the uncompensated core's worst deviation went from -1.79 to
  -0.76 dB).

The compensation parts sit in a row under the MiM array, right of the spines, their pins brought up
to metal4 and run over the spines, with vss shields between the row's groups.

## 3. The forms of compensation

The follower compensation document compares fifteen forms at every corner, each with the full
wiring and with +200 fF more on isnk1, isnk2, ib1a and ib1b. Its findings, in short:

- A Miller MiM alone reaches 45 deg with the +200 fF only at 0.5 pF, where the large capacitor slows
  the loop enough that isnk1 no longer holds at 2 MHz: H falls 3.7 dB below the line at ss_hot_rchigh.
- A MiM from the gate node to vdd lowers the crossover to a few MHz long before it buys margin
  (27 deg at 2 pF) and lets H peak 4-7 dB above the line between 2 and 10 MHz.
- Halving M5/M6 changes little: in weak inversion their gm stays, and the margin stays near 16 deg.
- Raising the followers' and sinks' currents (ib1 1.5 uA, sinks 5.25 uA) raises the source node's
  pole (more a_f on isnk1, more gm in M6) and keeps H within 0.67 dB, but alone leaves 21.5 deg.
- The Miller MiM with the currents raised reaches 43.4 deg; its nulling resistor (14.5 kOhm, near
  1/gm6) takes away the right-half-plane zero and gives 48.7 deg, but H then sags to -0.98 dB at
  ss_hot_rchigh.
- A MiM across the degeneration adds a zero to the pair's transconductance near 12 MHz that lifts H
  by the same amount at 2 MHz: with it every target is met (H within 0.65 dB, at most +0.35 dB over
  the line from 2 to 10 MHz, both loops 48.5 deg or more, gain margin 17.8 dB or more).

The study picks, among the forms that meet every target, the one with the least added supply
current, then the least area. Only one form met every target.

## 4. The loops with the chosen form

By the loop break of the core AC study (`make core-ac`, core AC document, 'The follower loops'), at
every corner: the M1-side loop holds 54.9-60.8 deg at 8.5-16.2 MHz (48.5-54.4 deg with +200 fF), the
M2-side loop 68.6-74.0 deg (65.5-70.0 deg); the least gain margin is 17.8 dB (M2 side, sf_cold). At
VDD 1.62 V at ff_hot_rclow and ss_cold_rclow both loops hold 48.7 deg or more with +200 fF (supply
crossings document).

The second opinion keeps the loop closed and drives isnk1 (core AC document, 'The M1-side loop
closed'). The impedance at isnk1 peaks 0.48 dB at tt and 0.96 dB at ff_hot_rclow (the corner of
least margin) over its inductive asymptote, which a two-pole loop has at 57.9 and 53.9 deg, within
1.1 deg of the loop break. A 10 nA step overshoots 21.9% and 24.4%, which a two-pole loop has at
46.4 and 44.0 deg, 11.6 deg under the loop break and past the 10 deg the study asks; it rings at
6.3-7.3 MHz where a two-pole loop with the loop break's margin would ring at 12.7-12.9 MHz. The
compensated loop is not a two-pole loop: the M1 branch's admittance changes near 4 MHz (M1's
conductance against the `in` node's capacitance) and puts a slower pole-zero pair under the
crossover, which shows in the step and not in the impedance's peak. It is a listed miss
(`todo:miss:closed_loop_overshoot`). Both methods tell the uncompensated loop apart: at tt its loop
break gives 18.2 deg, the impedance 18.3 deg and the step 15.4 deg (`tests/test_core_ac.py`).

By hand (core AC document, 'The loops' poles by hand'), the M2-side loop's crossover is 1.07 of the
loop break's at tt; the M1-side loop's 0.70, just past the 30% asked (listed). The hand model leaves
out the coupling of isnk1 and `in` through M1 near the crossover, as it did before the compensation.

## 5. What moved

Against the core AC document before this change (which carried vc's wiring alone): f_u by the AC
crossing moved by less than 1% at every corner (29.18-49.91 kHz, at least 4.0% inside each end of the
window); H's largest deviation went from -0.40 to -0.65 dB (ss_hot_rchigh), still within the
0.7 dB the core keeps; with +200 fF it went from +0.21 to -0.40 dB, no longer the skirt of a
resonance. The supply current of the cores and the bias cell rose by 37% (21.26 to 29.04 uA at tt).

The core study (`make core-study`, core study document) now runs one core with every pair of its
extracted wiring (it carried none before) and the new currents, on ideal bias sources. Against its
document before this change: IM3 at 1 uA stays within 0.7 dB at every corner (worst -50.3 dBc at
fs_hot, from -51.0 dBc there; -50.9 dBc at ff_hot_rclow before, -50.5 now); at tt with 2 uA tones it
improved from -30.0 to -41.4 dBc; one core's offset is 104.6 nA at 3 sigma (104.5 before); the least
region margin at the ends of the bias spread fell from +56 mV (M13, sf_cold) to +37 mV (M7, fs_hot),
vc sitting higher by the followers' larger VGS; K_core at tt by the integration transient fell from
0.976 to 0.932 of the sizer's (f_u 38.9 to 36.9 kHz on ideal bias), the wiring's 1.38 pF on vc now
counted. The swing sweeps from the operating point landed on states with a node outside the rails at
32 points with the new currents; those points are taken from sweeps run back from the far ends (core
study bench). The bias cell's outputs settle after a 10 us ramp in 8.2-11.7 us (4.9-7.5 us before;
bias study document).

## 6. Left open

- The overshoot of the closed-loop step (section 4) and the M1-side loop's hand crossover.
- The sizer judges its bandwidth condition without the wiring on d8; with it the load mirror's pole
  falls to 4.06-6.72 MHz, under the 5 MHz the sizer asks at three corners (core sizing document). The
  condition is judged before a layout exists; the core AC study, which carries the wiring, judges H.
- The sizer's closed form gives M7 35 mV of margin at fs_hot at the bias cell's laws with the
  followers at 1.5 uA (vc sits higher by their larger VGS), under its 50 mV aim; the core on the bias
  cell holds M7 by 64 mV (ACM) and 134 mV (ngspice) there.
- At VDD 1.62 V the bias cell's core sinks lose saturation by the ACM's measure (supply crossings
  document); see the design review's finding E5 in the review table.
