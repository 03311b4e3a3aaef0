# Review table

The project's answer to each finding of the plan's design review (*Design review of the
Douprim plan (release 1)*, findings R1-R10), and to the cases of the second review of the
plan (S1, S2). Status is `done` only where the finding's whole fix is built and run; a
finding that a later issue covers stays `open`, with its row in `signoff/pending`.

| finding | what the project does | test or run that covers it | status |
|---|---|---|---|
| R1 no DC operating point at 1.8 V | Stack budget of the core before layout, at all seven corners: M2 deeply inverted so that the sources sit at 0.16-0.43 V, a PMOS input pair in its own well, folded flipped followers, output held at 1.4 V; every transistor in its intended region by ngspice's vdsat (Core operating point, sections "Topology choices" and "Operating point"). The subtractor's low-voltage input, which the output needs, is not built. | `tests/test_core_op.py` (tt, ss_cold_rclow, ff_hot_rclow, in `make test`); `make core-bench` (all seven corners); pending `todo:cell:cci_subtractor` | open: the core is done, the subtractor's input is not |
| R2 xhigh_po TC dropped by ngspice; f_u cannot be centred | Not started: the ACM fit and the sizer's spread budget (next issue), the benches' TC restoration and its test. | pending `todo:bench:xhigh_po_tc`, `integrator:spec:fu` | open |
| R3 IM3 and offset force a large pair | Not started: the sizer's closed-form trade (next issue). The hand-sized core runs its pair in moderate inversion (gm/ID 17.5 /V at tt, core operating point run). | pending `integrator:spec:im3`, `integrator:spec:offset`, `todo:spec:area` | open |
| R4 the cores' common mode floats | The core alone has no DC definition of vc; its own bench holds the output with a servo at the input, named in the bench's header, never on vc. The block's common-mode loop and the ac bench's differential-only servo are not built. | `benches/core.sp.j2` header; pending `integrator:spec:regions_mc`, `integrator:spec:fu` | open |
| R5 trnoise check could not see a factor of 2 | Not started (noise bench). | pending `integrator:spec:dr` | open |
| R6 R-C extraction of the top with PNPs could be lost | Probe cell with one nfet_01v8, one res_xhigh_po_0p69 and one pnp_05v5 through `signoff extract`: "rc" and "c" both work and match (Core operating point, section "Extraction probe"). The core is signed with `parasitics = "rc"`. | `make probe` (`tests/probe/run.sh`, record `tests/probe/RESULT.md`); `signoff run` pex of cci_core | done |
| R7 start-up bench could pass a cell stuck at zero | Not built (bias cell, startup bench, planted fault). The core's own power-up was simulated for the second review's case S2. | pending `integrator:spec:startup`, `todo:fault:startup_branch_open`; `make core-startup` | open |
| R8 the ratio-halved fault could vanish | `design/integrator.toml` is committed and `make` never rewrites it (the Makefile has no rule that writes it); the fit, the sizer and the planted fault are not built. | pending `todo:fault:ratio_halved` | open |
| R9 CI gate at the wrong core count | `.ci/run` is timed on this machine and once on two cores (`taskset -c 0,1`); each signoff check's seconds go into the closing note. For the first cell: 13.5 s wall on eight cores, and 14.9 s on two cores from a clean clone with an empty HOME (`.ci/run`, signoff drc 5-6 s, pex 2-3 s, lvs 1 s). | `.ci/run`; the closing note of each issue | open: it is a standing budget, checked again each layout issue |
| R10 work items far larger than three hours | Work follows architecture section 10; this issue is its item 1. | the issue list | done |
| S1 no bench drives the output to 1 uA (second review, case 1) | Holds for the plan: the cores clip at 2 M I0 and no planned bench drives a 1 uA-peak in-band sine. The sizer must require 2 M I0 above 1 uA with margin at the lowest bias corner, and an own check must run the lossy bench with a 1 uA-peak 5 kHz sine at every corner. Neither is built. | pending `todo:check:output_swing` | open |
| S2 start-up judged on bias currents only (second review, case 2) | Holds in part. The dead state the case describes (an NMOS pair with its gates near 0 V) does not occur in this core, whose PMOS pair conducts at power-up and charges vc; but the core reaches its running state only through the block's DC loops, in up to 327 us after a 10 us ramp with a 5 kHz stand-in loop, so bias currents alone cannot show start-up. The startup bench must judge both cores' vc and output currents, for both ramps at every corner. | `make core-startup` (`docs/core-startup.md`); pending `todo:bench:startup_core_states` | open |
