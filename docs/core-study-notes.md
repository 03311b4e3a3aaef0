# Core study: what was changed and why

The core study (design review, findings C1-C4 and C8; architecture, sections 2.2, 2.4 and 8)
judges one `cci_core` by simulation against its share of the specification. Its generated
report is the core study document (`docs/core-study.md`, written by `make core-study`,
`python3 -m douprim.studies.core_study`); this text says what the study changed in the design
and why. Every figure below names the run that made it.

## What the study runs

- **IM3**: one core in a lossy loop (benches/core_lossy.sp.j2): a feedback source of gain 2 M
  from the output's change into `in`, so the loop's corner is the block's f_u; a DC servo
  whose crossover is 10 Hz; two 1 uA tones at 100 and 105 kHz; 200 us of settling, then one
  200 us period at a fixed 10 ns step (20,000 points); rectangular FFT on exact bins by
  `douprim/measure/im3.py`, the script the block's im3 bench will use. Seven corners at 1 uA,
  tt at 0.5 and 2 uA.
- **Offset**: 40 fixed-seed runs (seeds 1-40) of the kit's tt_mm section on one core at tt, the
  input-referred offset of a sample being the change of the servo's DC input; the same 40 seeds
  with the mismatch left on one group of devices at a time; a second core (seeds 101-140)
  combined with the first as (os_A - os_B)/2; a hand budget per device from the kit's model
  files.
- **Swing**: the output current swept 0.2-2.5 uA in 0.05 uA steps at all seven corners with the
  nominal ideal bias; the region-safe range (every transistor by 30 mV) must hold I0 +- 0.5/M.
- **Bias spread**: the same sweep with the sinks, the followers' sources and the tail's
  reference mirrored by transistors (5/2 um units at 0.25 uA) from a flat and a PTAT reference,
  each at the ends of its spread, judged at the operating point; the bench mirrors' own
  saturation counts.
- **K_core** from the integration transient at tt against the sizer's.

A region margin in the study is the lesser of the ACM check's (`douprim.measure.regions`, the op
bench's method) and ngspice's vdsat, since the two part by up to 113 mV on M2 (the listed miss
`todo:miss:region_check_moderate`).

### Choices the issue left open, and the reasons

- **The tail's ends at a corner** are the sizer's law at that corner with and without the card's
  TC (the silicon's and ngspice's), not the lowest and highest over all seven corners: a PTAT
  tail cannot be at its hot-corner value at -40 C. The flat currents and I0 take 0.8 and 1.25 at
  every corner (design review C8). At tt the two laws meet, so tt has two cases, the other
  corners four.
- **The offset of a group alone**: the kit's device cards scale their mismatch term by
  1/sqrt(w l mult), and `mult` multiplies nothing else in the card, so a study netlist gives
  every instance outside the group `mult=1e12`. The runs of the groups show each first-order
  term and show the rest below 0.5 nA.
- **The hand budget** refers the pair, the load mirror (its current error over the pair's
  degenerated Gm) and the common tail's two resistor halves (their mismatch times I7) to the
  pair's input and multiplies by gds1 (M1 in triode at vDS1 near 0); the followers, shunts,
  M1/M2, tail mirror and MiM have no first-order path (they act on a ratio or through the loop's
  gain) and are taken as zero; their runs give 0.0-0.4 nA.
- **The 2 uA tones** put 4 uA peak into a core whose shunt M6 carries isnk - ib1 - iin, 2.75 uA
  at rest: the shunt cuts off and the core clips, so IM3 at 2 uA (-24.4 dBc) is a clipping
  figure, not a third-order one; the slope from 0.5 to 1 uA (2.30 dB per dB) is the one that
  says third order.

## Attempts

Each attempt's design file is kept: the sizer's core of the ACM sizer issue is
`design/attempts/attempt0.toml`, the first re-size `design/attempts/attempt1.toml`, the last
is `design/integrator.toml`. The figures are from `python3 -m douprim.studies.core_study
--design design/attempts/attemptN.toml` (attempts 0 and 1) and `make core-study` (attempt 2),
each with the study's code as committed.

| attempt | IM3 worst, dBc | offset, one core 3 sigma, nA (share 106.1) | swing I0 +- 0.5/M | bias spread, least margin | K_core sim / sizer |
|---|---|---|---|---|---|
| 0: the ACM sizer issue's core | -56.8 (ss_cold_rclow) | 112.4: missed | missed at ss_cold_rclow, ff_cold_rchigh, sf_cold (M12 -105 mV at sf_cold) | -67 mV (M12, sf_cold): missed | 0.944 |
| 1: tail unit for headroom, load 16/20 | -57.9 (ff_hot_rclow) | 114.5: missed | missed at ff_cold_rchigh (+13 mV), sf_cold (-17 mV) | +5 mV (M12, sf_cold): missed | 0.951 |
| 2: I0 1.25 uA, M1 3 units, M2 3 in series, load 32/20 | -54.3 (ff_hot_rclow) | 87.7: met | held at every corner (least +40 mV, fs_hot) | +51 mV (M12, sf_cold): met | 0.925 |

### Attempt 0: what the simulation showed

IM3 was never the limit (-56.8 dBc at worst, 10.8 dB inside -46). Three targets missed:

- **The tail sources M12/M13 at the cold corners.** The sizer had drawn the tail mirror from
  1/16 um units: in its build, a common tail's sources carry no offset term, so every tail size
  tied on area and the first of the list, the narrowest, won; and where no split of the offset
  budget met the aim, its fallback took that same first size. A 1/16 unit at 0.5 uA is strongly
  inverted (i_f about 30 at tt, ngspice's vdsat about 0.25-0.3 V at -40 C), while the tail node
  sits at VS + VSG7 + I7 R/2, about 1.58 V at sf_cold with the pfet pair's threshold near 1.2 V.
  As the output current falls, VS = VDD - VGS2 rises (M2 is deep in strong inversion), and the
  tail source loses saturation first: the swing's low end at the cold corners.
- **The offset**: the load mirror (8/20 um) was the largest share (31.2 nA of one core's 37.5 nA
  sigma in the groups' runs), the pair 17.3 nA, the resistors 9.2 nA; the load's current error
  is referred through the degenerated Gm (about gm/2.4).
- **VS at ss_hot_rchigh with the flat currents at 1.25**: 0.106 V at the operating point (the
  bench sinks still saturated, +44 mV), and the region-safe range there ended at 1.25 uA: with
  its gate at VDD, M2's 4 series units carry little more.

### Attempt 1: the tail and the load

Changed in the sizer: the common tail's unit is the one of least VDSsat over the corners at
half the tail at its law with and without the card's TC (`douprim.sizer.core_search.headroom_tail`; the
fallback takes it too), and the list of tail units gained 8/4 and 16/4; the load gained 16/20;
the stack is judged with the tail's law both with and without the card's TC. The sizer then
chose 16/4 tail units, the 16/20 load, and M1 4 units, M2 3 in series (M2 stronger, for the
sinks at ss_hot). The tail headroom gained about 120 mV, but the swing's low end still missed at
the two cold corners, and the offset rose (114.5 nA): M1's conductance rose with its fourth
unit (gms1 50 uS), which multiplies every term.

### Attempt 2: I0, M1 and the load

Reasoning from attempt 1's sweeps: every corner's region-safe range held at least 0.95-2.2 uA
(sf_cold from 0.95, fs_hot up to 2.2), so the swing window I0 +- 0.25 uA fits all seven corners
only if I0 moves up from 1 uA, and a higher I0 lowers VS at the cold corners; M1 back to 3
units lowers gms1 (offset) and raises the M2/M1 ratio, which the MiM absorbs (C from 4.6 to
6.1 pF, re-centred by the sizer); a wider load lowers the largest offset term.

Changed in the sizer: I0 is searched over 1, 1.25 and 1.5 uA (M = 2); the load list gained
32/20; when the pair is held at its largest size and the offset budget cannot be met, the
load and tail are picked for the least offset rather than the least area (the old rule took
the smallest load that left any room); the sinks it judges are whole units of 5/2 um at
0.25 uA (the study's bench mirrors), not 0.5 uA units; a load wider than 16 um is drawn as
interdigitated units of 16 um (one 32 um finger broke rule LU.2, N-diffusion more than 15 um
from a tap, in the first DRC of attempt 2). The sizer's search (34560 choices) chose I0
1.25 uA, M1 3 x 0.5/8, M2 3 x 0.5/8 in series, followers 8/1, pair 14 x 8/2 a side, load
2 x 16/20 a side, tail units 16/4, MiM 9 x 18.26 um (6.10 pF), R1 unchanged (245 kOhm). All
four targets are met in simulation (core study document).

The sizer's own closed forms still flag two conditions on this core (core sizing document,
'Not met'): vDS1 30.2 mV a tone at ss_hot_rchigh against its 30 mV proxy (the simulated IM3
there is -56.7 dBc), and a sink margin of -20 mV at ss_hot_rchigh with the flat currents at
1.25 and the output at 1.81 uA (the simulated sinks hold by +81 mV at the operating point
there, where VS is 0.143 V). Where the sizer and the simulation disagree the simulation
decides; both are written in the review table (P5). So is the sizer's gms1, a third above
ngspice's gds of M1 at tt (42.2 against 31.5 uS), which makes the sizer's IM3 optimistic and
its offset pessimistic (P7); the study's hand IM3 at tt takes ngspice's gds1 and lands 1.3 dB
from the simulation (core study document, 'IM3').

## What stays open

- **f_u's centring** (`todo:core:fu_centring`): the integration transient gives K_core 7.5%
  below the sizer's at tt (f_u 34.4 kHz against 37.2), while the sizer's spread (1.792 against
  the window's 1.857) leaves 3.6% of room; the bias cell issue simulates f_u per corner on real
  bias and can re-centre C.
- **The followers' loop** (`todo:core:follower_loop_stability`): the lossy-loop transients ran
  at every corner with the tones the largest lines of the output, but no loop analysis.
- **The bias cell's own mirrors** are bench devices here (5/2 um units); the bias cell issue
  sizes its own outputs and judges the core on them again.
- **The swing at the ends of the bias spread** is not a target of this study (the issue judges
  the spread at the operating point and the swing at nominal bias), but the study's table gives
  each case's range: with the flat currents and I0 at 1.25 the range at ss_hot_rchigh ends at
  1.70 uA, short of I0 x 1.25 + 0.25 = 1.81 uA, and with them at 0.8 the range at sf_cold starts
  at 0.85-0.95 uA, above 0.75 uA. The flat law the sizer predicts runs the other way at those
  corners (0.73-0.85 of nominal at ss_hot_rchigh, 1.00-1.18 at sf_cold; core sizing document),
  so the bias cell's own spread decides whether these cases occur; pending
  `todo:check:output_swing`.
- The swing's margins at the block level (the subtractor's input, the common-mode loop) are not
  judged; the 1 uA-peak sine check of the second review's case 1 needs the top cell.

## After the bias cell issue

The bias cell issue changed two of the core's values and the study was run again (`make
core-study`, core study document): the tail's share of VEB/R went from 0.3 to 0.4 (the bias
cell's own law), and the MiM from 9 x 18.26 um to 9 x 17.39 um (the bias stage's centring of f_u
on the K_core simulated on the cores fed by the bias cell; bias study notes, 'Attempts'). Every
target of the core still holds: IM3 -54.4 dBc at worst (ff_hot_rclow), one-core offset 87.7 nA at
3 sigma, the swing at nominal bias at every corner, the bias spread's least margin +46 mV (M12,
sf_cold; +51 mV before), K_core 0.924 of the sizer's at tt (f_u 37.8 kHz with the ideal tail).
