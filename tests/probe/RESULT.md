# Extraction probe probe_rc (design-review finding R6): result

Run on 2026-12-22 with signoff 1.6c, Magic 8.3.629, $PDK_ROOT=/opt/pdk (sky130A).

## The cell
`tests/probe/probe_rc.tcl` draws three devices with Magic's own generators (`magic::gencell`):
- `M1` sky130_fd_pr__nfet_01v8, w=1 l=0.5 nf=1, with its generated guard ring
- `R1` sky130_fd_pr__res_xhigh_po_0p69, l=3, with its generated guard ring
- `Q1` sky130_fd_pr__pnp_05v5_W0p68L0p68 (the generator places the kit's fixed layout)

Wiring in the top cell: M1 drain -> R1 -> port OUT (metal1); M1 gate -> port G; Q1 emitter -> port E;
M1 source to its guard ring on li; the three substrate rings and Q1's base ring go by mcon and
metal1 to one bus, port VSS (the only ground). Ports are labelled on metal1 in the top cell, in the order
G OUT E VSS. Magic's own DRC (`drc check` in the script) counted 0. Schematic: `tests/probe/probe_rc.spice`.

## Configuration
`tests/probe/probe.toml` has `kind`, `kit`, `[library]` (cells, layout, schematic) and one `[[cell]]` with
`ports` and `parasitics = "rc"`. It has no `include`. `signoff validate tests/probe/probe.toml` said:
`The keys, types and limits are valid. No check was run.` (exit 0), so signoff did not require
an included limits file for this configuration. The "c" configuration is the same file with
`parasitics = "c"`; `run.sh` writes it to build/probe/probe_c.toml.

## Commands run (from /work/main)
    bash tests/probe/run.sh
which runs
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/probe/probe_rc.tcl
    signoff validate tests/probe/probe.toml ; signoff validate build/probe/probe_c.toml
    signoff extract build/probe/probe_c.toml probe_rc      # parasitics = "c"
    signoff extract tests/probe/probe.toml probe_rc         # parasitics = "rc"
and, once, outside run.sh:
    signoff run tests/probe/probe.toml --only drc,lvs,pex -v

## Outcome
Both extractions worked. Each printed `wrote build/extracted/probe_rc.spice` and exited 0.

| parasitics | lines | devices (X) | R | C | total C | signoff extract wall time |
|---|---|---|---|---|---|---|
| "c"  | 15 | 3 | 0  | 9 | 3.8016 fF | 1.37 s |
| "rc" | 39 | 3 | 24 | 9 | 3.8016 fF | 1.54 s |

The whole of run.sh (drawing plus both extractions) took 5.2 s of wall time. Copies of the two netlists are
kept in build/probe/probe_rc.{c,rc}.spice.
- Both netlists hold the three devices as the kit's subcircuits: `sky130_fd_pr__pnp_05v5_W0p68L0p68`
  (c=VSS b=VSS e=E), `sky130_fd_pr__nfet_01v8 ... w=1 l=0.5` (ad/as 0.29, pd/ps 2.58) and
  `sky130_fd_pr__res_xhigh_po_0p69 l=3`. Internal nets take the schematic's names (d1).
- "rc" has the same 9 coupling capacitors as "c". It also splits the ports into pieces (E__label2xt0, VSS__label3xt0..t4,
  ...) joined by 24 resistors. On VSS these resistors run from 0.44 ohm to 119 kohm: the
  guard rings are li and tap diffusion, and M1's source reaches the bus through its ring on li.
- The match: netgen's log (build/signoff/probe.extract.probe_rc/cells/probe_rc/rc/netgen.out, and the
  same for "c") ends `Final result: Circuits match uniquely.` The `--only drc,lvs,pex` run printed
  `pass probe_rc: 3 devices and 4 ports match`, `pass probe_rc/port_order`,
  `pass probe_rc: 3.802 fF and 24 resistors of wiring`, `drc pass probe_rc: no violation` (notes: no
  density, no antenna rules), figures `probe_rc.area_um2=124.8 probe_rc.wiring_fF=3.8016`, and
  `SIGNOFF PARTIAL` (4.95 s wall time). So the nfet, the resistor and the pnp all passed LVS. None failed, and no drawing fix was needed.
- signoff's Magic log (extract.log, in both runs) has these lines:
  `CIF file read warning: Input off lambda grid by 1/5; snapped to grid.` and
  `Error while reading cell "flat" (byte position 18630): Warning:  Cell flat boundary was redefined.`
  Extraction went on and finished (`exttospice finished.`).

## A simulation of both netlists (one-off, outside run.sh)
ngspice op, `.lib .../sky130.lib.spice tt`, G = OUT = 1.8 V, 10 uA into E:
- "c": I(OUT) = 147.2 uA, V(E) = 0.8128 V
- "rc": I(OUT) = 142.5 uA, V(E) = 0.8144 V

Both netlists simulate. The 3% lower current with "rc" is consistent with the resistances that it adds in M1's source and VSS path.
Nothing else was run. In particular, signoff's spec, lef and lock checks were not run on this probe.
