# Review table

The project's answer to each finding of the plan's design review (*Design review of the
Douprim plan (release 1)*, findings R1-R10, its review of the first cell, C1-C8, its review of the core and the bias cell, D1-D7, and its review of the re-sized core, E1-E7), to the
cases of the second review of the plan (S1, S2), and the project's own cases where a simulation
disagreed with the plan or the model (P1-P10). Status is `done` only where the finding's whole fix is built and run; a
finding that a later issue covers stays `open`, with its row in `signoff/pending`.

| finding | what the project does | test or run that covers it | status |
|---|---|---|---|
| R1 no DC operating point at 1.8 V | Stack budget of the core before layout: M2 deeply inverted so that the sources sit at 0.14-0.54 V over the corners and the bias spread, a PMOS input pair, folded flipped followers, output held at 1.4 V. The sizer re-derives the dissertation's eq. 19-25 for this kit and judges the stack at every corner, both ends of the flat spread, the tail's law with and without the card's TC and the output's swing (core sizing document, 'Stack budget'). The core study simulates it: every transistor holds its region by 30 mV or more at every corner over I0 +- 0.5/M with nominal bias, and at the operating point with bench transistor mirrors at both ends of the bias spread (least +51 mV, M12 at sf_cold); with nominal ideal bias `make core-bench` holds every region at all seven corners (least +131 mV). The subtractor's low-voltage input is not built. | `make core-study` (core study document); `tests/test_core_study.py` (tt points); `tests/test_core_op.py`; `make core-bench`; pending `todo:cell:cci_subtractor` | open: the subtractor |
| R2 xhigh_po TC dropped by ngspice; f_u cannot be centred | Every deck header the project writes restores the card's tc1/tc2 on the xhigh_po body at the deck's temperature (douprim.spice.xhigh_tc_lines; named in the header); one 40 um xhigh_po_0p69 follows R(27 C)(1 + tc1 dT + tc2 dT^2) within 0.013% at -40 and 85 C, ngspice alone stays flat within 0.5%, and a copy with the restoration patched out fails the same check (-15.1%, +15.5%). The kit data were refitted with it (only the xhigh_po columns moved). The bias cell (PTAT loop on a 1:8 PNP array and an xhigh_po string; flat VEB/R loop) feeds the two cores at all seven corners: K_core from their integration transient is 0.89-0.96 of the sizer's closed form (cold corners lowest; P6), so the bias stage of the sizer takes the simulated calibration, sets the tail share to 0.4 and scales the MiM by 0.892: f_u 28.39 kHz (ff_cold_rchigh) to 51.25 kHz (ff_hot_rclow), tt 38.08 kHz, every corner inside 28-52 kHz by 1.4-1.5% (core-on-bias document; bias study notes, 'Attempts'). With the card's TC the flat law spans 0.85-1.17 of tt and the PTAT 0.57-1.61. Since the netlists carry the drain junctions (core AC issue) the transient f_u reads 28.22-50.86 kHz and the AC unity crossing 29.66-51.20 kHz (core-on-bias and core AC documents); the calibration was kept as committed until the re-size took it from the AC. With the re-sized core (xhigh_po degeneration, whose TC Gm now follows too; the tail all VEB/R) the AC crossing with vc's extracted wiring runs 29.18-49.77 kHz, 4.2-4.3% inside each end (core AC document). | `tests/test_xhigh_tc.py` (card's law, planted copy), `make core-ac` (core AC document), `make size` (bias sizing document), `tests/test_core_ac.py` (tt), `tests/test_bias_sizer.py`; pending `integrator:spec:fu` | open: f_u on the block's ac bench (Part 3); the room is 4.2% without the cell's mismatch |
| R3 IM3 and offset force a large pair | The sizer's closed-form trade (vDS1 a tone against the pair's linear range, gms1, every device's offset referred to the pair's input, area), then the core study's simulation: the degenerated pair (D 2.4 at tt, 14 x 8/2 um a side) gives IM3 -54.3 dBc at worst in one core's lossy loop and one core's 3 sigma offset 87.7 nA (40 samples), against the 106.1 nA share that leaves the block at 75 nA; the load mirror, widened to 2 x 16/20 um a side, is no longer the largest term (pair 20.3, load 18.2, resistors 11.1 nA sigma). The core's active W*L is 2152 um2: the area stretch row is lost, as architecture 8 expects. | `make core-study` (core study document); `make size`; `tests/test_core_study.py`; `tests/test_sizer.py`; pending `integrator:spec:im3`, `integrator:spec:offset`, `todo:spec:area` | open: the block's im3 and offset benches |
| R4 the cores' common mode floats | The core alone has no DC definition of vc; its own bench holds the output with a servo at the input, named in the bench's header, never on vc. The block's common-mode loop and the ac bench's differential-only servo are not built. | `benches/core.sp.j2` header; pending `integrator:spec:regions_mc`, `integrator:spec:fu` | open |
| R5 trnoise check could not see a factor of 2 | Not started (noise bench). | pending `integrator:spec:dr` | open |
| R6 R-C extraction of the top with PNPs could be lost | Probe cell with one nfet_01v8, one res_xhigh_po_0p69 and one pnp_05v5 through `signoff extract`: "rc" and "c" both work and match (Core operating point, section "Extraction probe"). The core is signed with `parasitics = "rc"`. | `make probe` (`tests/probe/run.sh`, record `tests/probe/RESULT.md`); `signoff run` pex of cci_core | done |
| R7 start-up bench could pass a cell stuck at zero | The bias cell has a start-up branch (a 10 x 0.5/20 um PMOS trickle charges `su`; NST and NST2 pull both mirrors' diodes down while `su` is high; NS2, four PTAT units, holds `su` at vss once the cell runs, 3 or more times the trickle at every corner by the sizer). The bias study ramps the supply from 0 V in 10 us and 1 ms at all seven corners and measures each output's settling into 2% of its operating point (itself at least half the typical nominal), and runs a copy with NST and NST2 removed, which stays near zero (bias study document). The first start-up (a 30-unit trickle, one pull-down) left zero 25 us after a 10 us ramp and the flat loop 30 us later (bias study notes). | `make bias-study` (bias study document, 'Power-up'); `tests/test_bias_study.py`; pending `integrator:spec:startup`, `todo:fault:startup_branch_open`, `todo:bench:startup_core_states` | open: the signoff startup bench with the cores' states and the planted fault (Part 3) |
| R8 the ratio-halved fault could vanish | The fit runs on a fixed W/L grid, one deck a corner, independent of any sizing (`make fit`); the sizer reads only the committed data files (`make size`) and records its choice in the design file, which a test rebuilds and compares; `make` neither refits nor resizes (a test reads the Makefile's `all`). `make size` and `python3 -m douprim.sizer --bias-only` both rewrite design/integrator.toml and the two sizing documents byte for byte (run in the set-up and sizer repair issue: an empty git diff after each); before that repair `make size` printed the bias sizing document's candidate table judged on the uncentred core, so the committed document was the --bias-only pass; the bias stage is now repeated until its choice settles. The planted fault itself is not built. | `tests/test_sizer.py` (`test_committed_design_is_the_build_of_its_recorded_choice`, `test_the_bias_stage_settles_from_the_search_s_uncentred_choice_on_the_committed_files`, `test_the_sizer_reads_only_committed_data`); pending `todo:fault:ratio_halved` | open: the fault comes with the ac bench |
| R9 CI gate at the wrong core count | `.ci/run` is timed on this machine and once on two cores (`taskset -c 0,1`); each signoff check's seconds go into the closing note. For the first cell: 13.5 s wall on eight cores, and 14.9 s on two cores from a clean clone with an empty HOME (`.ci/run`, signoff drc 5-6 s, pex 2-3 s, lvs 1 s). For the sized core (ACM sizer issue): 45.5 s on eight cores and 48.4 s on two cores (`taskset -c 0,1`), clean clone, empty HOME; pytest 27 s, signoff drc 8-12 s, pex 11-13 s, lvs 3-4 s. For the re-sized core (core study issue): 61 s on eight cores and 110 s on two cores, clean clone, empty HOME; pytest 47 s and 90 s (the core study's tt points included), signoff drc 7/10 s, pex 8/12 s, lvs 2/3 s. `make core-study` alone (not in CI): 85 s on eight cores. For the bias cell issue: 99 s on eight cores and 166 s on two cores (`taskset -c 0,1`), clean clone, empty HOME; pytest 85 s on eight cores (the bias study's and the cores-on-bias tt points add about 25 s), signoff drc 9-12 s, pex 9-15 s, lvs 2-3 s; `make bias-study` is not in CI (435 s for the bias study with 6 jobs, 35 s for the cores on the bias cell with 4). For the set-up and sizer repair issue (CI now makes build/venv from pyproject.toml first): 84 s on eight cores and 134 s on two cores (`taskset -c 0,1`), clean clone, empty HOME; pytest 59 s and 107 s; signoff drc 6/11 s, pex 6/10 s, lvs 2/2 s. A clean clone under `env -i` (empty HOME, PATH /usr/local/bin:/usr/bin:/bin, the system's Python 3.13): `make` 12 s (the venv about 10 s of it), `make test` 62 s. For the core AC issue (the AC study's tt point with its transient, the junction, device-set, acfit and loop-break tests added): 116 s on eight cores and 134 s on two cores (`taskset -c 0,1`), clean clone, empty HOME; pytest 92 s and 107 s; signoff drc 5/6 s, pex 5/9 s, lvs 1/2 s; `make core-ac` alone (not in CI) 25 s with 7 jobs. For the core's re-size for bandwidth (a larger core: 144 devices, 66,451 um2; the fresh extraction of vc's wiring added to the tests): 186 s on eight cores, clean clone, empty HOME (the machine partly busy with other runs); pytest 152 s; signoff drc 9 s, pex 18 s, lvs 3 s; `make core-ac` alone about 20 s with 8 jobs, `make core-study` about 2 minutes with 5, `make size` about 2.5-3 minutes with 7-8. With the follower loops compensated (the core AC study's tt point and the closed-loop runs of the compensated and uncompensated core in the tests): 304 s on eight cores (pytest 264 s) and 334 s on two cores (pytest 294 s; signoff drc 13 s, pex 23 s, lvs 3 s), clean clones with an empty HOME. | `.ci/run`; the closing note of each issue | open: it is a standing budget, checked again each layout issue |
| R10 work items far larger than three hours | Work follows architecture section 10; this issue is its item 1. | the issue list | done |
| D1 the load mirror's pole bends the -20 dB/decade line by 6 dB at 1-2 MHz | The core was re-sized (core re-size notes): the sizer now asks the load mirror's pole, gm9 over d8's capacitance from the ACM's gate capacitance and the kit run's C'ox, overlap and junction coefficients, to be at least 5 MHz at every corner (5.07-8.30 MHz for the sized core; tests hold the pole to a term-by-term hand sum and the condition just inside and past 5 MHz). The load is now 4/8 a side (was 2 x 16/20), the tail 4 uA, D 2.0. The core AC study (two cores on cci_bias, vc's extracted wiring on) gives the largest deviation -0.40 dB (ss_hot_rchigh, 2 MHz) and +0.21 dB with +200 fF on the follower nets: within the row's 1 dB and the 0.5 dB aim at every corner. The sizer's pole at tt (6.45 MHz) is 1.36 times the AC's d8 figure (4.75 MHz), past the 30% asked; ngspice's own capacitances give 6.89 MHz, so the AC figure, which also holds the pair's input pole, is the one the hand models do not describe (a listed miss). | `make size` (core sizing document), `make core-ac` (core AC document); `tests/test_sizer_bandwidth.py`, `tests/test_core_ac.py` (tt); pending `todo:miss:sizer_load_pole`, `integrator:spec:mag_dev` | met on the two cores; the block's ac bench is Part 3's |
| D2 f_u centred on a figure that is not the specification's | f_u is now measured by the AC unity crossing (douprim.measure.acfit, tested against an ideal integrator, an extra pole and a doublet by hand): 29.66-51.20 kHz over the seven corners, inside 28-52 kHz, 1.5% from 52 kHz at ss_cold_rclow and ff_hot_rclow and 5.9% from 28 kHz at ff_cold_rchigh; the transient slopes of the core-on-bias bench read 0.7-4.9% lower on the same netlists (most at ff_cold_rchigh), the sense and size the review found. The review's 52.10 and 52.22 kHz at ss_cold_rclow and ff_hot_rclow were not reproduced: the project's bench reads at most 51.60 kHz over the corners on the netlists before the junctions (junctions document) and 51.18 and 51.20 kHz there with them. The drains now on vc lower the AC f_u by 0.5-0.8%. With the core re-sized (core re-size notes), the K calibration comes from the AC crossing (the core AC study writes data/k_calibration.csv; the transient is a second opinion, now -0.3 to +0.0% of the AC), and the benches carry vc's wiring from the core's own extraction (1.41 pF, `signoff extract`, held to a fresh extraction by a test): f_u runs 29.18-49.77 kHz, 4.2% inside 28 kHz (ff_cold_rchigh) and 4.3% inside 52 kHz (ff_hot_rclow), past the 3% aimed at; f_u at tt is 0.941 of the sizer's, and a copy with M2's W/L 1.5 times larger crosses 1.523 times higher. The bias cell's multi-unit references are its layout's. | `make core-ac` (core AC document), `make parasitics`; `tests/test_core_ac.py` (tt), `tests/test_core_kcal.py`; pending `integrator:spec:fu` | met on the two cores; the block's ac bench is Part 3's |
| D3 a resistor outside the device set sets Gm | R1a/R1b are now strings of res_xhigh_po_5p73 (3 x 20.68 um a side, 21.9 kOhm at tt); the sizer's R carries the card's TC with and without it, as the tail does, and the tail's VEB/R share is searched (0-1): the bias stage takes 1, and only shares from 0.8 up leave the calibrated f_u room in the window (bias sizing document), as the review foresaw. tests/test_device_set.py passes on every cell netlist (its listed miss is gone); a copy of the core with res_high_po fails on each of its six units. | `tests/test_device_set.py`, `tests/test_sizer_bandwidth.py`; bias sizing document | met |
| D5 the flipped-follower loops are not analysed | Both follower loops of core A are broken at the PMOS gates by Middlebrook's double injection (douprim.measure.loopgain, tested on a linear two-pole loop; gain margin at the phase crossover since the follower-loop repair) at every corner, with every pair of the drawn core's wiring in the bench and with +200 fF more on isnk1, isnk2, ib1a and ib1b. Uncompensated, after the re-size, the M1-side loop held 8.3-9.7 deg. The loops are now compensated (follower loop notes): a Miller MiM of 0.51 pF with a 14.5 kOhm nulling xhigh_po in each loop, the followers at 1.5 uA and the sinks at 5.25 uA, and a 0.41 pF MiM across the degeneration, chosen among fifteen forms by the follower compensation study. The M1-side loop holds 54.9-60.8 deg (48.5-54.4 deg with +200 fF), the M2-side 68.6-74.0 deg (65.5-70.0 deg), every gain margin 17.8 dB or more (core AC document). The 1 dB of row mag_dev is split: the core keeps 0.7 dB (H within 0.65 dB of the line to 2 MHz at every corner, with and without the +200 fF), the subtractor 0.3 dB. The loops are not a condition of the sizer; the study chooses the form and the sizer builds it (data/follower_comp.toml). | `make follower-comp` (follower compensation document); `make core-ac` (core AC document, 'The follower loops'); `tests/test_loopgain.py`; `tests/test_core_ac.py`; `tests/test_follower_comp.py` | done on the schematic with the extracted wiring |
| D6 the operating point is not unique; damping of either sign | The core AC study checks each corner's operating point against the running state (every node within 50 mV of the rails, I(vdd) within 0.5-2 of the sizer's budget of the cores' branches) and fails a false one; tests hold the check to D6's false state (-12.6 kV, 6.7 mA), a zero-current state, nodes just past each rail and a supply just past each end of the band, and run the bench started from D6's false state at ff_hot_rclow, which lands on the running state. No false state was found on this bench (the bench's start values, none, and D6's, at the corners tried). The damping pole f1 is measured at every corner: 238-1092 Hz, and -0.5 Hz at ff_cold_rchigh (a right-half-plane pole, as the review found near 0.9 Hz) before the re-size; 105-626 Hz, positive at every corner, after it. With xhigh_po strings in the core, ngspice's first Newton step was singular at the cold corners and the core study's DC sweeps landed twice on a state with the tail nodes at -5 kV: the core benches now start from the sizer's stack at the corner and name `.option rshunt=1e15`, and the sweeps start at the output's operating point and fail when it is outside the rails. The convergence aids (start values, the servo's clamp) are named in the deck's header. The block's op bench and its loops for either damping sign are the subtractor issue's. | `make core-ac` (core AC document, 'Operating point'); `tests/test_core_ac.py` | open: the signoff benches' own checks (subtractor issue, Part 3) |
| D7 what the four-sided trade can reach | The sizer searched toward the review's point (tail to 4 uA, D 1.5-2.5, the pair to 512 um2 a side, short loads that meet the bandwidth condition, the MiM to 30 pF) and took tail 4 uA, D 2.0, pair 32 x 8/2 a side, load 4/8, R 21.9 kOhm a side, MiM 26.1 pF, gms1/Gm 2.3. In simulation every target holds at every corner: magnitude -0.40 dB (+0.21 with +200 fF), f_u 29.18-49.77 kHz with 4.2% and 4.3% of room, IM3 -50.9 dBc, one core's offset 104.5 nA against its 106.1 nA share (the load 95.7 of it), swing and bias spread (+56 mV), 10.75 uA a core. The sizer's closed forms are pessimistic by about 1.5 on the offset and 1 dB on IM3. D7's 1.3 on the load's offset (taken into the sizer's load term) is not borne out here: the core study's hand budget, from the kit's own coefficients with its geometry factor, gives the load 32.0 nA sigma against 31.9 nA simulated, and the sizer's load term is 1.16 times that hand term. | `make size`, `make core-study`, `make core-ac` (core sizing, core study, core AC documents; core re-size notes) | met |
| E1 the M1-side follower loop rings at every corner | Compensated (row D5). The second opinion keeps the loop closed and drives isnk1 at tt and at the M1-side loop's corner of least margin (ff_hot_rclow): the impedance at isnk1 peaks 0.48 and 0.96 dB over its inductive asymptote, which a two-pole loop has at 57.9 and 53.9 deg against the loop break's 58.0 and 54.9 deg; a 10 nA step overshoots 21.9% and 24.4% with one excursion over 5%, which a two-pole loop has at 46.4 and 44.0 deg, 11.6 deg under the loop break (past the 10 deg asked: the compensated loop is not two-pole, follower loop notes, section 4). On the uncompensated core both methods see the low margin: loop break 18.2 deg, impedance 18.3 deg, step 15.4 deg at tt. | `make core-ac` (core AC document, 'The M1-side loop closed'); `tests/test_core_ac.py` (the uncompensated and compensated closed-loop runs); `tests/test_closedloop.py`; pending `todo:miss:closed_loop_overshoot` | done; the step's second opinion is a listed miss |
| E2 the in-band figure with +200 fF is the skirt of a peak above the band | H is read to 10 MHz at every corner: its largest rise over the ideal line from 2 to 10 MHz (douprim.measure.acfit.peak_above) is at most +0.35 dB (ff_cold_rchigh, +200 fF), against the study's 1 dB; uncompensated it reached +12.1 dB (follower compensation document, form `none`). With +200 fF H's largest deviation to 2 MHz is -0.40 dB (ss_hot_rchigh), below the line, no longer lifted by a resonance. | `make core-ac` (core AC document, 'H at every corner'); `tests/test_acfit.py`; `tests/test_core_ac.py` | done |
| E3 only vc's extracted wiring reaches the benches | Every pair of the drawn core's nets (125 pairs, 4.0 pF) from `signoff extract` (data/core_parasitics.csv, `make parasitics`) goes inside each core's copy in the core AC, core-on-bias and core studies; a bench copy that lacks a pair fails (douprim.studies.parasitics.check). The sizer reads the nets' totals: vc's in its C as before, d8's in its load-mirror pole as a reported column (core sizing document). Kept as pairs, the wiring cost more than the totals to ground: the couplings into ib1a and ib1b reach the output, and the floor plan now puts the gate nodes' spines between quiet nets and the bottom group under the spines (follower loop notes, section 2). H stays within 0.65 dB of the line to 2 MHz at every corner with the full wiring. | `tests/test_parasitics.py` (a net of the extraction missing from the benches fails; the committed table against a fresh extraction); `make core-ac`; `make core-study` | done |
| E4 f_u has 2% of room left at the supply crossings | The core AC study at the crossings (supply crossings document): f_u 28.45 kHz at ff_cold_rchigh at 1.62 V (1.6% inside 28 kHz), 50.88 and 50.54 kHz at ff_hot_rclow and ss_cold_rclow at 1.98 V (2.1% and 2.8% inside 52 kHz), before the subtractor and the common-mode loop. | `make core-supply` (supply crossings document) | open: the block's ac bench |
| E5 the region check and ngspice disagree on the bias cell's sinks at 1.62 V | At VDD 1.62 V at ff_hot_rclow the core sinks (NISNK1A, 21 units of 5/2 at 0.25 uA) hold -9 mV by the ACM and +64 mV by ngspice's vdsat, with isnk1 at 0.125 V, and at ss_hot_rchigh -5 and +69 mV (supply crossings document). The units run in weak inversion (i_f about 0.6), where the drain current saturates only once VDS passes about 3-4 phi_t (the reverse current falls as exp(-VDS/phi_t)); the ACM's VDSsat = phi_t (sqrt(1 + i_f) + 3) holds that term (about 130 mV at 85 C), BSIM4's vdsat does not (it tends to a small multiple of phi_t in weak inversion), so ngspice's margin is the optimistic one, and the units lose current there as the review saw. VS = VDD - VGS2 falls with VDD, and no sink can saturate below about 4 phi_t, so the mend is a lower VGS2 (a wider M1 and M2 at the same ratio), which raises gms1 and with it the offset; not done here. | `make core-supply` (supply crossings document, 'Regions'); pending `todo:crossing:sinks_1v62` | open: listed |
| E6 module entry points fail with tracebacks or stale output on bad input | Not taken up yet. | none yet | open |
| E7 the core studies run at another current than the bias cell gives | Not taken up yet: the core study still runs on ideal bias sources at the design file's currents; the block's benches on the whole schematic are to judge IM3 and offset. | none yet | open |
| S1 no bench drives the output to 1 uA (second review, case 1) | Holds for the plan: the cores clip at 2 M I0 and no planned bench drives a 1 uA-peak in-band sine. The sizer must require 2 M I0 above 1 uA with margin at the lowest bias corner, and an own check must run the lossy bench with a 1 uA-peak 5 kHz sine at every corner. Neither is built. | pending `todo:check:output_swing` | open |
| S2 start-up judged on bias currents only (second review, case 2) | Holds in part. The dead state the case describes (an NMOS pair with its gates near 0 V) does not occur in this core, whose PMOS pair conducts at power-up and charges vc; but the core reaches its running state only through the block's DC loops, in up to 327 us after a 10 us ramp with a 5 kHz stand-in loop, so bias currents alone cannot show start-up. The startup bench must judge both cores' vc and output currents, for both ramps at every corner. | `make core-startup` (`docs/core-startup.md`); pending `todo:bench:startup_core_states` | open |
| C1 the stack breaks at the top of the bias spread | The core study sweeps the output current at every corner with the sinks, the followers' sources and the tail's reference mirrored by transistors (bench 5/2 um units at 0.25 uA), the flat currents and I0 at 0.8 and 1.25, the tail at its law with and without the card's TC: the sized core of the ACM sizer issue failed at sf_cold (M12 -67 mV) and lost its range above 1.25 uA at ss_hot_rchigh; the re-sized core (tail units for headroom, M2 3 in series, I0 1.25 uA) holds every region by +51 mV at least at the operating point of every case, the bench sinks by +81 mV at VS 0.143 V (ss_hot_rchigh, flat 1.25). The sizer's closed form still reads -20 mV for the sinks there (P5). The bias cell's own outputs now feed both cores at all seven corners: every region of both cores and of the cell holds (least +81 mV by the ACM, M7 at fs_hot; ngspice's least is the cell's start-up sense NS2, +30 mV at ff_cold_rchigh), the cores' VS at the bias cell's sinks as the sizer's compliance has it, and the sinks' 1% knee 41-51 mV under the voltage the core puts on them (bias study document). | `make core-study` (core study document, 'Bias spread'; core study notes, 'Attempts'); `tests/test_core_study.py` (tt cases) | done on the schematic (core-on-bias document); the swing at the bias cell's own flat law is not swept (pending `todo:check:output_swing`) |
| C2 the output swing is too small for M = 1 | M = 2 (the sizer); the core study sweeps the output 0.2-2.5 uA in 0.05 uA steps at every corner: the region-safe range (every transistor by 30 mV) holds I0 +- 0.5/M = 1.0-1.5 uA at all seven corners (least +40 mV at fs_hot, +41 mV at sf_cold); the ranges run from 0.30-2.50 uA (ss_hot_rchigh) to 1.00-2.50 uA (sf_cold). | `make core-study` (core study document, 'Swing'); `tests/test_core_study.py` (tt); pending `todo:check:output_swing` (the block's 1 uA-peak sine) | done for the core; the block's check is open |
| C3 the core's offset is several times the limit | 40 fixed-seed tt_mm samples of one core (the servo's DC input): 3 sigma 87.7 nA against the one-core share of 106.1 nA (block 75 nA through (os_A - os_B)/2); runs with the mismatch on one group alone give pair 20.3, load 18.2, resistors 11.1 nA sigma and every other group 0.4 nA or less; the hand budget from the kit's model-file coefficients (pair, load through the degenerated Gm, the tail's resistor halves, times gds1) gives 25.1 nA against the simulated 29.3 nA (0.86, held within 25%); two independent cores combined as the convention says give a block 3 sigma of 69.5 nA. | `make core-study` (core study document, 'Offset'); `tests/test_core_study.py` (tt: the 40 samples, the pair alone, the hand budget); pending `integrator:spec:offset` | done for the core; the block's offset bench is open |
| C4 the core alone misses IM3 | One core in a lossy loop (feedback 2 M, servo at 10 Hz, 1 uA tones at 100/105 kHz, coherent 20,000-point record, `douprim/measure/im3.py`): -54.3 dBc at worst (ff_hot_rclow), -57.8 at tt, against the core's -46 (the block's goal -50 less 6 dB); at tt 0.5 uA gives -71.6 (slope 2.30 dB per dB), 2 uA clips (-24.4 dBc: the shunt M6 cuts off at 2.75 uA). The im3 script holds a synthetic cubic to its hand value within 0.1 dB and fails swapped bins, broken periods and bad records. | `make core-study` (core study document, 'IM3'); `tests/test_im3.py`; `tests/test_core_study.py` (tt at 0.5, 1, 2 uA); pending `integrator:spec:im3` | done for the core; the block's im3 bench is open |
| C5 what the trade can reach | The levers were run in the core study (core study notes, 'Attempts'): degeneration by res_high_po (D 2.4) keeps IM3 at -54 dBc or better; M1's conductance down from 4 to 3 units (gms1 about 31 uS at tt) and a wider, interdigitated load (2 x 16/20) bring the offset inside its share; as C5 foresaw, headroom bound next, and it was freed by the tail's units (16/4, VDSsat near its weak-inversion floor) and I0 at 1.25 uA. | `make core-study`; `make size` | done |
| C6 the input convention decides f_u and the offset by 2x | f_u = 2 M K_core / 2 pi and the block's offset (os_A - os_B)/2 in the sizer and in `tests/test_sizer_sim.py`. | `douprim/sizer/core.py` (fu_terms, offset_budget); `tests/test_sizer.py` | done for the sizer; each bench takes it again |
| C7 pfet_01v8 has no single weak-inversion plateau | The fit states its method and range: the pfet over 10 nA-3 uA a square (the design's range), worst current error 6.0%, gate voltage 6.1 mV; its fitted n (1.93-2.22) is not used as a slope: the sizer and the region check take the follower slope n_vsb (1.19-1.24) wherever a source moves against its bulk. The simulated gm/ID table (`data/gmid.csv`) is committed; the sizer does not need it at this error. | `make fit` (ACM fit document); `tests/test_fit.py` | done |
| C8 headroom holds only on a narrow bias spread with I0 held | Only the tail follows a temperature law (0.6 PTAT + 0.4 VEB/R since the bias cell issue; 0.7 + 0.3 before); I0, ib1 and the sinks at 0.8-1.25 with I0 following them; the core study holds every region at the operating point of every case at every corner with bench transistor mirrors (least +46 mV, M12 at sf_cold, after the bias cell issue's MiM and share). The tail's ends are taken per corner (its law with and without the card's TC), not over all corners (core study notes, 'Choices'). The bias cell's own flat law spans 0.85-1.17 of tt with the card's TC, inside 0.8-1.25, and its outputs hold both cores' regions at every corner (core-on-bias document). | `make core-study` (core study document, 'Bias spread'); `make bias-study` | done on the schematic |
| P1 the fitted n overstates the body effect (ACM sizer issue) | The plain ACM with the fitted n put M2's saturation margin up to about 250 mV above ngspice's over the corners and K 10-20% low. The project's ACM takes the follower slope n_vsb for the source (douprim.acm, 'The body slope'); M2 is still 120 mV less cautious than ngspice at tt, and the tail mirror in moderate inversion 83 mV, past the 45 mV the comparison was held to on the first core; on the re-sized core (core study) M2 113 mV and the load mirror 58 mV, so the core study judges by the lesser of the two margins. On the core re-sized for bandwidth every device in moderate inversion at tt is within 33 mV (the load mirror 4/8 at i_f 21, the tail mirror 14 mV; region check document), so that case passes and its listed miss is gone; M2 (a series group, left out of the comparison) still reads less cautious by the ACM, and the core study still judges by the lesser of the two. | `make region-check` (region check document); `tests/test_regions.py` | met at tt on the re-sized core; the studies keep the lesser margin |
| P2 the degenerated pair's Gm needs the body slope (ACM sizer issue) | With the pair's well on the string's midpoint, the sources move against it: Gm = gm/(1 + n gm R/2), not gm/(1 + gm R/2); with the first form the simulated f_u at tt came out 17% below the sizer's, with this one 5.6% (P2 changed the design: R1 from D counted with n). | `tests/test_sizer_sim.py`; `make core-bench` | done |
| P3 the flipped follower at M1's source rang with 32/1 followers (ACM sizer issue) | Seen in the transient at tt (3 MHz, 0.7 V peak to peak on isnk1 under -1 uA); the closed forms do not model the loop. The sizer keeps the followers at 16/1 or less (it chose 8/1) and the pair's gate at 256 um2 a side or less; the core study's lossy-loop transients at all seven corners kept the tones the two largest lines of the output (the im3 script fails otherwise). The core AC study now breaks both loops at every corner (D5): the M1-side loop holds 16.3-17.3 deg of phase margin. | `tests/test_sizer_sim.py` (the two slopes within 20%); `make core-study`; pending `todo:core:follower_loop_stability` | open |
| P4 the sizer's tail unit left no headroom (core study) | With a common tail the tail sources carry no offset term, so every tail size tied on area and the narrowest unit (1/16, strongly inverted) won, also in the fallback; simulation put M12/M13 out of saturation at the cold corners (-67 mV at sf_cold on the bias spread). The sizer now picks the common tail's unit by its least VDSsat over the corners (16/4), which gained about 120 mV. Likewise, with the pair held at its largest size, the load was picked by least area although the offset budget could not be met; it is now picked by least offset. | `tests/test_sizer.py` (`test_the_tail_unit_with_the_least_vdssat_wins_in_either_order`); `make core-study` (core study notes, 'Attempts') | done |
| P5 the sizer's closed forms are more cautious than the simulation at ss_hot_rchigh (core study) | On the re-sized core the sizer reads a sink margin of -20 mV (flat 1.25, output 1.81 uA) and vDS1 30.2 mV against its 30 mV proxy; the simulation holds the bench sinks by +81 mV at the operating point and the swing's high end by +149 mV, and IM3 there is -56.7 dBc. The simulation decides; the sizer's figures stay in its report as 'Not met'. | core sizing document, 'Not met'; core study document | open: the sizer's stack model is not fitted to the simulation |
| P6 the sizer's K_core is 4-12% above the transient | At tt the integration transient gives K_core 0.944 (attempt 0), 0.951 (attempt 1) and 0.925 (the re-sized core) of the sizer's; on the bias cell at all seven corners 0.892-0.964 (0.892-0.898 at the three cold corners, past 10%). The bias stage of the sizer takes the simulated ratio per corner (data/k_calibration.csv, written by the core-on-bias study) to centre f_u; two passes converged (the calibration moved 0.8%, the MiM 0.3%). The closed form's cold error is not explained. With the drain junctions (core AC issue) 0.884-0.957; the AC crossing reads 0.7-4.9% above the transient on the same netlists (core AC document). After the re-size the calibration is taken from the AC crossing (core AC study) against the sizer's K with vc's extracted wiring in its C: 0.916-0.975 over the corners (0.941 at tt), within 10% at every corner, so the row for the cold corners' miss is gone; the cause of the closed form's cold error was not found. | `make core-ac` (core AC document, 'K calibration'); `tests/test_core_kcal.py` | met |
| P7 the sizer's gms1 is a third above ngspice's (core study) | At tt on the re-sized core the sizer's ACM gms1 is 42.2 uS, ngspice's gds of M1's units 31.5 uS (M1 in triode with about 1.4 V on its gate: the constant-IS ACM leaves out the mobility's fall with the gate field). vDS1 a tone is then 31.8 mV, not 23.7 mV: the sizer's closed-form IM3 is optimistic (-60.8 dBc at tt against -57.8 simulated, -63.5 against -54.3 at ff_hot_rclow) and its offset pessimistic (74.9 nA block against 62 nA from the simulated one-core 87.7 nA). The core study's hand IM3 takes ngspice's gds1 (-56.5 dBc at tt, 1.3 dB from the simulation). | core study document ('IM3', 'Offset'); core sizing document ('Linearity') | open: the sizer's gms1 is not fitted to the triode device |
| P8 an OTA driving the bias mirror rang on the cores | The bias cell's first form (an OTA per loop, an NMOS driver into the mirror's diode, 1 pF at the OTA's output) had the right operating point at every corner, but on the two cores' integration transient its flat loop swung the 1.4 MOhm string between 0.09 and 1.77 V (two high-impedance nodes, about 20 of gain after the OTA). Replaced by self-biased pairs steering into the diodes (one high-impedance node a loop): a 0.2 uA kick settles in 1.2-4.6 us at four corners, without a compensation capacitor. | bias study notes, 'Attempts'; `make bias-study` | done on the schematic; no loop analysis (the kick and the ramps only) |
| P9 ngspice's operating point lands on xhigh_po strings at -1e4 V | The xhigh_po body's voltage law turns negative far outside the rails; with the input servo unbounded, the operating point of the cores on the bias cell settled at ff_hot_rclow and ff_cold_rchigh with a string node near -7e3 V (and the transient then ran for minutes). The benches give the bias nets and the strings' inner nodes start values, clamp the servo to +-5 uA (named in the headers), and every study refuses an operating point with a node outside the rails. | douprim.biasbench (NODESET), benches/core_bias.sp.j2; the rails checks of both studies | done |
| P10 figures lacked conditions | H and f_u hold with at most 0.1 pF per input. Stretch IM3 misses on the bias cell at ss_hot_rchigh. Output 1.2 V is too low at 1.98 V. | none yet (documents only) | open |
