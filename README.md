# Douprim

Python layout primitives for current-mode companding filters on SKY130 (1.8 V, MiM
capacitors, poly resistors, PNPs). Release 1 is one block signed off: a balanced
companding current-mode integrator (two matched cores, MiM integration, a 1:M mirror
subtractor) with its PNP/poly-resistor bias cell, built from the project's own
primitives. Each primitive (transistor group, matched pair, current mirror, MiM array,
guard ring) is one Python dataclass (W, L, fingers, multiplier, ratio, pattern), one
Jinja2 SPICE template and one Magic Tcl generator on Magic's sky130 device generators.

Status: the first cell, `cci_core` (one core of the integrator), is sized by the ACM sizer
from a fit of the kit on a fixed grid, judged by simulation against its share of the
specification (IM3, offset, swing, bias spread at every corner; `docs/core-study.md`, with what
was changed and why in `docs/core-study-notes.md`), netlisted and drawn (DRC- and LVS-clean in
`signoff`); its sizing is in `docs/core-sizing.md`, its operating point and integration in
`docs/core-operating-point.md`. The bias cell `cci_bias` (PTAT and VEB/R loops on a 1:8 PNP
array and xhigh_po strings, start-up, a mirror output for every current both cores and the
common-mode loop take) is sized by the same sizer (`docs/bias-sizing.md`) and simulated on its
schematic alone (`docs/bias-study.md`) and feeding both cores at every corner
(`docs/core-on-bias.md`), with the card's xhigh_po temperature coefficient restored in every
deck (`douprim.spice`); what changed and why is in `docs/bias-study-notes.md`. Its layout is not
drawn yet. The two cores on the bias cell are also run in small-signal AC at every corner
(`docs/core-ac.md`), each core with every pair of its nets' wiring from its own extraction
(`make parasitics`); the core was re-sized for bandwidth and the device set
(`docs/core-resize-notes.md`), and its two flipped-follower loops are compensated
(`docs/follower-loop-notes.md`): a Miller MiM with a nulling xhigh_po in each loop, the followers'
and sinks' currents raised, and a MiM across the pair's degeneration, chosen among the forms of
`docs/follower-comp.md` (`make follower-comp`). In `make core-ac` both loops hold at least 48.5
degrees of phase margin and 17.8 dB of gain margin at every corner, with and without +200 fF on
their nets; H stays within 0.65 dB of the -20 dB/decade line to 2 MHz and rises at most 0.35 dB
over it from 2 to 10 MHz; f_u by the AC crossing sits at least 4.0% inside each end of the window.
These figures are for an ideal input source. The block's rows hold with at most 0.1 pF from each
of `inp` and `inn` to vss, and a larger source capacitance fails the magnitude row at ss_hot_rchigh.
The ac bench, when it is built, carries that capacitance.
The supply crossings at 1.62 V and 1.98 V are in `docs/core-supply.md` (`make core-supply`, run
once, outside CI). Every MOS of the netlists carries its drawn drain
and source junctions (`docs/junctions.md`), and every cell uses only the specification's device
set (`tests/test_device_set.py`). Everything not built or not met yet is listed
in `signoff/pending`.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line
  is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending
  list, and the block is not signed off.
- ngspice 45, Magic (with the kit's sky130A tech), netgen, KLayout, GNU make, and `python3`
  (3.11 or newer) that can make a virtual environment (on Debian: the `python3-venv` package).
- The sky130A process kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`).

That is all the machine needs. No Python package is installed by hand: `make` creates a virtual
environment in `build/venv` (`python3 -m venv`) and installs into it exactly the dependencies that
`pyproject.toml` names, pinned (`[project] dependencies`: Jinja2, NumPy, matplotlib, KLayout's Python
module; and the `test` extra: pytest), then runs every Python step through `build/venv/bin/python`.
A stamp file, `build/venv/.douprim-installed`, keeps a second `make` from reinstalling; it is remade
only when `pyproject.toml` (or its reader, `douprim/project.py`) changes (`make clean` removes
`build/`, the venv with it). `PYTHON=...` picks another interpreter to make the venv from. A missing
`python3`, a `python3` that cannot make a venv, and a `PDK_ROOT` that is unset or does not hold
`sky130A` each stop `make` with one line naming what is missing; the `PDK_ROOT` check runs on every
`make`.

## Commands

    make          # build/venv from pyproject.toml (once), netlists (cells/*.spice from design/integrator.toml), layouts (build/gds)
    make test     # `make`, pytest, then `signoff run signoff/integrator.toml`, then prints signoff/pending

`make venv` does the set-up step alone. `.ci/run` installs the Debian packages the set-up needs where they
are missing (make, patch, python3, python3-venv), checks the EDA tools and `PDK_ROOT`, then runs `make test`.
A module run by hand (the docs write `python3 -m douprim.fit ...` and the like) takes the venv's Python
on a machine without those packages: `build/venv/bin/python -m douprim.fit ...` from the repository root,
or `. build/venv/bin/activate` first.

Other targets (none is part of `make`; each rewrites generated, committed files):
`make fit` (the ACM fit and the kit's values per corner, `data/`), `make avt` (A_VT on the
kit's mismatch section, `data/avt_tt_mm.csv`), `make size` (the sizer: `design/integrator.toml`,
`docs/core-sizing.md` and `docs/bias-sizing.md`, from the committed data only, the K calibration
`data/k_calibration.csv` included), `make bias-study` (the bias cell alone and the two cores on
it at every corner: `docs/bias-study.md`, `docs/core-on-bias.md`; `make test` runs their tt
points), `make core-bench` (the core's
operating point and integration, `docs/`), `make region-check` (the ACM region check against
ngspice's vdsat, `docs/region-check.md`), `make core-study` (the core's IM3 in a lossy loop,
40-sample offset with its hand budget, swing and bias spread at every corner,
`docs/core-study.md`; `make test` runs its tt points), `make core-ac` (the two cores on the bias
cell in small-signal AC at every corner: H's figures, the poles by hand, the follower loops broken,
`docs/core-ac.md` and the K calibration `data/k_calibration.csv`; `make test` runs its tt point),
`make parasitics` (the drawn core's wiring between every pair of its nets from `signoff extract`,
`data/core_parasitics.csv`, which the core benches put inside their copies of the core and the sizer reads),
`make follower-comp` (the follower loops' compensation forms at every corner, `docs/follower-comp.md` and
the chosen form `data/follower_comp.toml`, which the sizer builds into the core), `make core-supply` (the core
AC study and the region check at VDD 1.62 V and 1.98 V, `docs/core-supply.md`), `make core-startup`, `make probe`.

## Layout of the repository

| path | holds |
|---|---|
| `spec/table.csv`, `signoff/integrator.limits.toml` | the locked specification (equal copies of the locked files) |
| `signoff/integrator.toml`, `signoff/pending` | the sign-off configuration and the open items |
| `design/integrator.toml`, `design/attempts/` | the sized cells (written by the sizer); the core study's earlier attempts |
| `data/` | the ACM fit, the kit's values per corner (MOS capacitances included), the gm/ID table, the measured A_VT, the K calibration from the AC crossing, the drawn core's wiring per net (generated) |
| `douprim/primitives/`, `douprim/templates/`, `douprim/magic/` | dataclasses, SPICE templates, Magic Tcl generators |
| `douprim/cells.py`, `douprim/layout.py` | netlists and layouts of the cells |
| `douprim/acm.py`, `douprim/fit.py`, `douprim/avt.py` | ACM equations, the fit, A_VT |
| `douprim/sizer/` | the core and bias sizer, one module a cell with its report beside it (`core.py`, `core_search.py`, `core_report.py`; `bias.py`, `bias_report.py`), the per-corner device and kit helpers (`devices.py`), the readers of the committed data (`data.py`), the text the reports share (`writers.py`), the command (`cli.py`) |
| `douprim/project.py` | what `pyproject.toml` names: the requirement list `make` installs, the package list against the folders |
| `douprim/spice.py`, `douprim/corebench.py`, `douprim/biasbench.py`, `douprim/measure/` | our own ngspice runs (every header restores the card's xhigh_po TC) and figures (`measure/regions.py`: the region check from node voltages; `measure/im3.py`: IM3 from a coherent two-tone record; `measure/netcap.py`: the wiring capacitance of an extracted netlist by net and by pair of nets; `measure/acfit.py`, `measure/loopgain.py`, `measure/closedloop.py`: H's figures, a loop's margins by the loop break, and the phase margin a closed loop's peaking or step implies) |
| `douprim/studies/` | design studies run by make targets (the region check's second opinion, the core study, the bias study, the cores on the bias cell, their AC, the follower loops' compensation, the supply crossings) |
| `cells/` | generated SPICE of the cells (committed, header names the generator) |
| `benches/` | ngspice decks |
| `docs/` | the core's and the bias cell's sizing and studies, the core's operating point, the ACM fit, the region check, the review table |
| `tests/` | pytest cases; `tests/probe/` the R-C extraction probe; `tests/faults/` patches that tests apply to copies (deliberate test bugs) |
