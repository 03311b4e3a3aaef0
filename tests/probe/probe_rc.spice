* probe_rc: extraction probe (design-review finding R6), schematic.
* M1 drain -> R1 -> OUT; gate G; source and body VSS.
* Q1 diode-connected pnp: emitter E, base and collector VSS (the collector is the substrate).
* Subcircuits are the kit's (sky130.lib.spice):
*   sky130_fd_pr__nfet_01v8 d g s b, sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub (l),
*   sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e.
.subckt probe_rc G OUT E VSS
XM1 d1 G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=1
XR1 d1 OUT VSS sky130_fd_pr__res_xhigh_po_0p69 l=3 m=1
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
.ends probe_rc
