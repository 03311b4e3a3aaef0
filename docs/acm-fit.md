# ACM fit on a fixed grid, the kit's passives per corner, and measured A_VT

What the sizer and the region check read from the kit (architecture, sections 2.3, 3 and 8;
design review, findings R2, R3, R8, C3 and C7). Every figure below comes from one of these
runs; the tables in this document are written by hand from their output and from the files
they write (none is generated into this document).

| run | command | writes | time |
|---|---|---|---|
| fit, kit values, gm/ID table: seven decks (one a locked corner), at most 4 at once | `python3 -m douprim.fit` (`make fit`) | `data/acm_fit.csv`, `data/kit_corners.csv`, `data/gmid.csv` | about 5 s wall on 4 cores |
| one device's fit error along its range | `python3 -m douprim.fit --residuals CORNER:KIND:W:L` | prints only | about 1 s |
| A_VT on the kit's mismatch section at tt: four fixed-seed runs | `python3 -m douprim.avt` (`make avt`) | `data/avt_tt_mm.csv` | about 21 s wall on 4 cores |

Tests: `python3 -m pytest -q tests/test_fit.py tests/test_avt.py` (one of them runs the tt
deck and compares it with the committed rows within 1%; one runs three small mismatch decks).

## 1. The decks

One deck a corner (`benches/fit.sp.j2`, rendered by `douprim.fit`, models from
`douprim.spice.header(corner)`), independent of any sizing (design review, finding R8): the
sizes are fixed in `douprim.fit`, and `make` neither refits nor resizes.

- **Grid.** `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, W 0.5 and 5 um x
  L 0.5, 1, 2, 4, 8, 16 and 20 um (fourteen devices a kind; 16 and 20 um were added for the sized
  core's long tail mirror and load, 20 um being the models' longest bin), nf=1, |VDS| = 1.0 V, source and bulk together
  (nfet at 0 V; pfet at the 1.8 V rail, gate and drain below it). |VGS| 0 to 1.8 V in 5 mV
  steps (361 points, one dc sweep a kind, one gate source a kind, one drain source a device).
- **Followers.** Each grid device again as a source follower at 50 nA a square (a current
  source of 50n*W/L from its source to the far rail; nfet drain at 1.8 V, bulk 0 V; pfet the
  mirror image, bulk at 1.8 V). Their gates have sweeps of their own, |VGB| 0 to 2.2 V: at
  the cold corners the pfet follower reaches |VSB| = 0.6 V only above |VGB| = 1.8 V (sf_cold:
  0.53 V at 1.8 V). n_vsb is dVG/dVS averaged over |VSB| 0.1 to 0.6 V, i.e. the secant
  (VG(0.6) - VG(0.1)) / 0.5.
- **Passives.** `res_xhigh_po_0p69` and `res_high_po_0p35` at L = 10 and 40 um, 1 uA through
  each, the far end and the body terminal at 0 V: R = per_um * L + head, where head is R at
  L -> 0 (both ends together, and the model's length offset). `cap_mim_m3_1` of 10x10 and
  5x5 um, AC 1 V at 1 MHz, C = |I|/(2 pi f V) = area * A + perimeter * P.
- **PNPs.** `pnp_05v5_W0p68L0p68` and `_W3p40L3p40`, base and collector at 0 V, VEB at 1 uA
  and 125 nA.
- **Stack drift.** Four nfet 0.5/8 in parallel against four in series, gates at 1.8 V,
  source 0.3 V, drain 1.5 V, bulk 0 V: (I_parallel / I_series) / 16, 1.0 in the
  long-channel model.

## 2. The fit

For each corner, kind and grid point: IS_sq (specific current a square), n and VT0 of the ACM
as `douprim.acm` writes it (the dissertation's appendix A: eq. A1, A2, A5 with n constant,
A6 and A7), magnitudes referred to the bulk. The source sits at the bulk, so VS = 0 and
VD = |VDS| = 1 V; i_r is kept. Least squares on ln(ID) by Levenberg-Marquardt (numpy, our
own: analytic Jacobian, d i/d v = 2q with q = sqrt(1+i) - 1), started from the best of 121
trial specific currents for which VG = VT0 + n phi_t f(ID/IS) is linear in (VT0, n). A fit
over fewer than 8 sweep points, one that does not settle in 200 iterations, or a current that
does not rise with the gate over the range, fails.

Fitted range of current a square: **nfet 10 nA to 100 uA** (the core's M2 runs deep in strong
inversion near 50-70 uA a square), **pfet 10 nA to 3 uA** (design review, finding C7: the
inversion range the design uses, its pair and shunts near gm/ID 10-19 /V). Where the sweep
does not reach the top at |VGS| = 1.8 V, the range stops where the sweep stops; the file's
`range_lo_a`/`range_hi_a` are the lowest and highest fitted points. Below 95 uA a square
stop nine nfet rows: ss_hot_rchigh 0.5/0.5 (74.5 uA), 0.5/1, 0.5/2, 0.5/4, 0.5/8, 5/0.5
(89.9-94.5 uA) and fs_hot 0.5/0.5 (80.5 uA), 0.5/1, 5/0.5 (91.9-94.8 uA).

Each row gives the largest error of the fitted drain current over the fitted points (%) and
the largest gate-voltage error at equal current (mV, the model's VG for the simulated ID with
i_r kept, solved by Newton's method).

One row a grid point, because VT0 moves with L (55-61 mV for the nfet from L = 0.5 to 8 um
at tt); `douprim.fit.row_for` takes the row with the same L exactly (another L fails) and the
W class (W <= 1 um: the 0.5 um row, else the 5 um row).

### Results (from `data/acm_fit.csv`, smallest-largest over the fourteen grid points)

| corner | kind | IS_sq, nA | n | VT0, V | n_vsb | current error, % | VG error, mV |
|---|---|---|---|---|---|---|---|
| tt | nfet | 127-183 | 1.357-1.442 | 0.568-0.629 | 1.192-1.222 | 13.8-24.4 | 50.1-113.7 |
| ss_hot_rchigh | nfet | 131-180 | 1.304-1.370 | 0.543-0.628 | 1.199-1.228 | 16.9-25.2 | 72.9-125.6 |
| ss_cold_rclow | nfet | 108-191 | 1.450-1.587 | 0.632-0.704 | 1.188-1.215 | 9.2-23.8 | 31.3-100.1 |
| ff_hot_rclow | nfet | 151-194 | 1.298-1.399 | 0.514-0.576 | 1.195-1.228 | 15.9-26.0 | 68.8-130.9 |
| ff_cold_rchigh | nfet | 157-201 | 1.456-1.636 | 0.605-0.662 | 1.186-1.215 | 7.2-23.2 | 26.4-87.2 |
| sf_cold | nfet | 137-199 | 1.450-1.620 | 0.581-0.648 | 1.186-1.215 | 7.8-22.9 | 27.4-87.0 |
| fs_hot | nfet | 144-182 | 1.311-1.374 | 0.555-0.652 | 1.197-1.228 | 16.9-25.6 | 73.5-125.5 |
| tt | pfet | 164-212 | 2.031-2.185 | 0.985-1.144 | 1.214-1.235 | 3.2-5.1 | 4.6-5.9 |
| ss_hot_rchigh | pfet | 157-223 | 1.929-2.102 | 0.916-1.076 | 1.224-1.242 | 2.4-3.9 | 3.9-6.0 |
| ss_cold_rclow | pfet | 101-156 | 2.028-2.178 | 1.075-1.227 | 1.195-1.223 | 5.4-5.9 | 5.1-6.1 |
| ff_hot_rclow | pfet | 172-254 | 1.929-2.108 | 0.873-1.057 | 1.225-1.243 | 1.8-3.5 | 2.8-5.1 |
| ff_cold_rchigh | pfet | 134-197 | 2.039-2.220 | 1.055-1.208 | 1.200-1.224 | 5.0-5.9 | 4.5-6.0 |
| sf_cold | pfet | 128-168 | 2.027-2.203 | 1.123-1.256 | 1.201-1.224 | 5.2-6.0 | 4.8-6.1 |
| fs_hot | pfet | 164-237 | 1.930-2.083 | 0.820-1.030 | 1.224-1.242 | 2.0-3.4 | 3.3-5.2 |

Worst per kind, as `python3 -m douprim.fit` prints them:

- **nfet**: current 25.97 % (ff_hot_rclow, W/L 5/0.5); gate voltage 130.90 mV (ff_hot_rclow, 5/0.5).
- **pfet**: current 5.98 % (sf_cold, 0.5/1); gate voltage 6.10 mV (ss_cold_rclow, 0.5/0.5).

Where the nfet misses, from `python3 -m douprim.fit --residuals tt:nfet:5:1` (fit error at
4 points a decade): -10 % at 18 nA a square, +14 % at 0.2-0.3 uA, -12 % at 10 uA, +4 % at
56 uA, and 17 % at the range's top near 100 uA (the row's largest). In gate voltage this is
-7 to +20 mV up to 56 uA a square; this device's largest, 75 mV, sits at the top of the range,
where gm/ID is near 2 /V. A constant-n ACM without mobility reduction does not follow four
decades of the kit's nfet: over the range the core's M2 uses, read its VGS from the gm/ID
table or from the fit with this error beside it.

### The pfet (design review, finding C7)

Over 10 nA to 3 uA a square the fit misses by 1.8-6.0 % in current and 2.8-6.1 mV in gate
voltage at every corner (`--residuals tt:pfet:5:1`: within +-2.1 % at every point). Its n of
1.93-2.22 is not a slope factor: it is the fit to the kit's second gm/ID level near 17 /V
(1/(n phi_t) = 18.6 /V for n = 2.08 at 27 C), the nonphysical behaviour that finding C7
describes, and its VT0 (0.82-1.26 V) belongs to that n. The parameters describe the pfet's
current over the fitted range only. Above 3 uA a square, and wherever the sizer's margin is
smaller than these errors, the sizer reads `data/gmid.csv` instead and says so.

### n against n_vsb, and why K uses n_vsb

The fit's n is a curve-fitting constant of the whole I-V range: for the nfet (1.30-1.64) it
absorbs mobility reduction and velocity saturation in strong inversion, and for the pfet
(1.93-2.22) the kit's second plateau. The follower's slope, measured as dVG/dVS at 50 nA a
square over |VSB| 0.1-0.6 V, is 1.186-1.227 (nfet) and 1.195-1.243 (pfet) at every corner and
grid point, and moves little with L, W, process or temperature. K_core = [(W2/L2)/(W1/L1)]
Gm/(n C) (architecture, section 2.1) takes n where the source of M1 and M2 follows the
capacitor node through the matched followers, i.e. the follower's 1/n; that is n_vsb, not the
fitted n (which would put K 7-27 % low for the nfet and 36-46 % low for the pfet: n_vsb/n is
0.73-0.93 and 0.54-0.64 over the rows).

## 3. The kit's values per corner (from `data/kit_corners.csv`)

| corner | xhigh_po 0p69, ohm/um | head, ohm | high_po 0p35, ohm/um | head, ohm | MiM area, fF/um2 | perimeter, fF/um | VEB W0p68 1u / 125n, V | VEB W3p40 1u / 125n, V | stack drift | xhigh tc1 (card), 1/K |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 3154.6 | -2.8 | 994.9 | 963 | 1.9991 | 0.1534 | 0.7425 / 0.6858 | 0.6796 / 0.6251 | 1.0069 | -2.470e-03 |
| ss_hot_rchigh | 3627.8 | -22.6 | 1132.5 | 1069 | 2.2273 | 0.2832 | 0.6448 / 0.5771 | 0.5706 / 0.5056 | 1.0119 | -2.620e-03 |
| ss_cold_rclow | 2681.4 | -1.9 | 796.9 | 811 | 1.7799 | 0.0494 | 0.8505 / 0.8067 | 0.8011 / 0.7589 | 1.0004 | -2.320e-03 |
| ff_hot_rclow | 2681.4 | -9.3 | 907.0 | 867 | 1.7799 | 0.0494 | 0.6342 / 0.5665 | 0.5601 / 0.4952 | 1.0096 | -2.320e-03 |
| ff_cold_rchigh | 3627.8 | -13.2 | 1138.8 | 1107 | 2.2273 | 0.2832 | 0.8562 / 0.8124 | 0.8066 / 0.7644 | 0.9985 | -2.620e-03 |
| sf_cold | 3154.6 | -7.6 | 966.6 | 956 | 1.9991 | 0.1534 | 0.8516 / 0.8079 | 0.8019 / 0.7596 | 0.9992 | -2.470e-03 |
| fs_hot | 3154.6 | -16.0 | 1028.3 | 972 | 1.9991 | 0.1534 | 0.6405 / 0.5727 | 0.5664 / 0.5014 | 1.0121 | -2.470e-03 |

- **xhigh_po has no temperature dependence in ngspice** (architecture, section 2.3; design
  review, finding R2): its body is 3154.6 ohm/um at tt (27 C), sf_cold (-40 C) and fs_hot
  (85 C) alike, and 2681.4 / 3627.8 ohm/um at the low and high passive corners whatever the
  temperature (the sheet resistance 2000 +-300 ohm a square over an effective width of
  0.634 um). Only its heads move (their own card has a TC ngspice applies). The card's body
  TC is in the file beside it: tc1 = -1.47e-3 - 5e-7 Rs with the corner's Rs (-2.47e-3,
  -2.62e-3, -2.32e-3 /K), tc2 = 2.7e-6 /K2, tnom = 25 C, read from the card's `.model resbody`
  line (the reading fails if that line changes form). The sizer applies it; the bench that
  restores it is not built yet (the pending row of the xhigh_po TC).
- high_po moves with temperature in ngspice (966.6 / 994.9 / 1028.3 ohm/um at -40 / 27 / 85 C).
- MiM: 1.999 fF/um2 and 0.153 fF/um at nominal; the low and high corners move both terms (the
  kit moves the plate's edge as well as the area capacitance), so a 10x10 um unit is 180.0 (low),
  206.0 (typical) and 234.1 fF (high), 0.873-1.136 of typical.
- PNP: VEB at 1 uA 0.634-0.856 V (W0p68), 0.560-0.807 V (W3p40) over the corners; the step
  from 125 nA to 1 uA is 43.7-67.8 mV (W0p68) and 42.2-65.0 mV (W3p40), against phi_t ln 8 =
  41.8 mV (-40 C), 53.8 mV (27 C) and 64.2 mV (85 C) for an ideal junction (the W0p68 card's
  emission coefficient is 1.028).
- Stack drift 0.998-1.012: a series stack of four units carries 1/16 of four parallel units
  within 1.2 % at every corner, at these biases.

## 4. A_VT on tt_mm (architecture, sections 2.4 and 8; design review, findings R3 and C3)

`benches/avt.sp.j2` with `douprim.spice.header(tt, mismatch=True)` (the kit's tt_mm section):
120 identical devices of each size a run, each diode-connected with its own current source at
50 nA a square (moderate inversion), source and bulk at the rail; neighbours (2k, 2k+1) make a
pair, dVGS = VGS(2k) - VGS(2k+1). Four runs, `.option seed` 11, 12, 13 and 14: 240 pairs a
size. A_VT = sigma(dVGS)/sqrt(2) * sqrt(W L), the one-device coefficient (the form of the
kit's `sw_mm_vth0` constants; the models_global file notes that two devices differ by the
constant times sqrt(2/area)).

| device | W/L, um | pairs | sigma(dVGS), mV | A_VT, mV um | kit sw_mm_vth0 | kit x its card's geometry factor |
|---|---|---:|---:|---:|---:|---:|
| nfet | 5/1 | 240 | 2.228 | 3.52 | 3.356 | 3.63 |
| nfet | 5/4 | 240 | 1.098 | 3.47 | 3.356 | 3.44 |
| nfet | 0.5/8 | 240 | 3.507 | 4.96 | 3.356 | 4.95 |
| pfet | 5/1 | 240 | 3.922 | 6.20 | 5.856 | 5.86 |
| pfet | 5/4 | 240 | 1.836 | 5.80 | 5.856 | 5.86 |
| pfet | 0.5/8 | 240 | 4.083 | 5.77 | 5.856 | 5.86 |

A sample sigma over 240 pairs scatters about +-4.6 % (1 sigma); every measured value lies
within 6 % of the kit's coefficient times the factor its card applies (the nfet card scales its
mismatch term by (0.008*8/L+0.992)(0.035*7/W+0.965)(0.001*56/(W L)+0.999), 1.47 for 0.5/8; the
pfet card adds its term unscaled). The comparison is reported, not gated. For the offset
budget (architecture, section 2.4): nfet about 3.5 mV um at W = 5 um and 5.0 mV um at
W = 0.5 um; pfet about 5.8-6.2 mV um.

**What draws the kit's mismatch anew.** The kit writes each device's threshold offset as
`AGAUSS(0,1.0,1)` inside the subcircuit's parameters, so ngspice draws it when it parses the
netlist, once for every instance (every one of the 120 devices of a size differs). Found with
repeated small runs (kept as `tests/test_avt.py`, the seed test): `.option seed=N` in the
netlist makes two runs with the same N give the same values and runs with different N
different values; `setseed N` or `set rndseed=N` in the control section come after the parse
and leave the draws to the clock (two runs with the same control-section seed differed). The
runs are independent: between seeds 11 and 12 the correlation of the nfet 5/1 values is 0.04,
and between neighbours within one run -0.03 (a one-off check, not part of a committed command).

## 5. The gm/ID table (`data/gmid.csv`)

From the same sweeps: |VGS| and gm/ID = d ln(ID)/d VGS (central differences on the 5 mV sweep,
interpolated) at 1 nA to 100 uA a square, 4 points a decade, for every corner, kind and grid
point. A current the sweep does not reach at |VGS| = 1.8 V has no row: every pfet stops at
10-17.8 uA a square (the pfet carries 16-31 uA a square at 1.8 V), and eleven nfet tables stop
at 56 uA (ss_hot_rchigh: the five 0.5 um devices and 5/0.5; fs_hot: 0.5/0.5 to 0.5/4 and
5/0.5); the file's header lists them.
`douprim.fit.load_gmid` requires every table to reach at least 56 uA (nfet) and 3.2 uA (pfet)
a square. The sweep's floor is about 1 pA a device at VGS = 0 (the first row of each sweep
in `build/fit/<corner>/`), which is 1.6-2.7 % of the current of a 0.5/8 device at 1 nA a
square; it is not subtracted, so the lowest rows of the long narrow devices read gm/ID up to
about that much low.

## 6. What was not done

- The fit is at |VDS| = 1 V only. For M1 in triode (small VDS) and at short L, drain-induced
  barrier lowering makes the kit's VT differ from the fitted VT0; no fit at small VDS exists.
- No body effect beyond constant n: the fit has VS = VB; n_vsb is one averaged slope at 50 nA a
  square, not a function of VSB or of the inversion level.
- Grid lengths only (0.5-20 um); a length between grid points (L = 10 um, the first core's M1
  and M2 units) is not a grid length, and `row_for` refuses it; the sizer takes grid lengths only.
- No fit error is reported outside the fitted range; the pfet fit is not meant there.
- A_VT is measured at tt_mm only, at 50 nA a square only, and for the threshold term only (the
  kit's tox mismatch lines are commented out, so no current-factor mismatch is drawn).
- The xhigh_po TC is read and tabulated, not applied in any deck here.
- The PNPs at 1 uA and 125 nA only; no VEB(T) fit for the bias cell.
