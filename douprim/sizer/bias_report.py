"""The bias cell's report (docs/bias-sizing.md) and its [bias] section of the design file."""
from __future__ import annotations

from douprim import ROOT

from douprim.sizer.data import window
from douprim.sizer.devices import highest, lowest, xres
from douprim.sizer.writers import COMMAND, device_tables, inline_table, micro, names_toml
from douprim.sizer.core import Design, FLAT_SPREAD
from douprim.sizer.bias import (BIAS_MARGIN_V, BIAS_N, BIAS_PORTS, Bias, BiasVerdict, FINE, FINE_UNITS, NS2_FINE, NST,
                                OTA_PAIR, OTA_PAIR_UNITS, P5_UNITS, PST_UNIT, PST_UNITS, P_UNIT, SINK_UNIT,
                                STARTUP_RATIO_MIN, TAIL_SHARES, XRES_W, bias_choice_toml, bias_outputs)


# -- the bias cell's design section and report ----------------------------------------------------
PNP_SIDE = {"W0p68L0p68": 0.68, "W3p40L3p40": 3.4}     # um, the drawn emitter of each PNP


def bias_devices(d: Design, b: Bias) -> list:
    """(primitive, params, members) of cci_bias, in the design file's form."""
    outs = {o["port"]: o for o in bias_outputs(d, b)}
    flat_src = [o for o in outs.values() if o["kind"] == "source"]
    flat_snk = [o for o in outs.values() if o["kind"] == "sink" and "flat" in o["units"] and o["ptat"] == 0.0]
    tails = [o for o in outs.values() if o["port"].startswith("itail")]
    fine_ptat = [(f"NTP{o['port'][-1].upper()}", o["port"], o["units"]["ptat_fine"]) for o in tails if "ptat_fine" in o["units"]]
    fine_flat = [(f"NTF{o['port'][-1].upper()}", o["port"], o["units"]["flat_fine"]) for o in tails if "flat_fine" in o["units"]]
    pw, pl = P_UNIT
    dev = [
        ("pnp", inline_table(w=PNP_SIDE[b.pnp], l=PNP_SIDE[b.pnp], multiplier=1, ratio=[1, b.n], pattern="centroid"),
         [["QA", ["vss", "vss", "ea"]], ["QB", ["vss", "vss", "eb"]]]),
        ("resistor", inline_table(kind="xhigh_po", w=XRES_W, l=b.rp_l, multiplier=1, ratio=[b.rp_units]),
         [["RP", ["rb", "eb", "vss"]]]),
        ("resistor", inline_table(kind="xhigh_po", w=XRES_W, l=b.r2_l, multiplier=1, ratio=[b.r2_units]),
         [["R2", ["y", "vss", "vss"]]]),
        ("mirror", inline_table(kind="pfet", w=pw, l=pl, multiplier=1, ratio=[1, 1, 1, 1], pattern="interdigitated"),
         [["PD1", ["pg1", "pg1", "vdd", "vdd"]], ["P1", ["ea", "pg1", "vdd", "vdd"]],
          ["P2", ["rb", "pg1", "vdd", "vdd"]], ["PN", ["nd", "pg1", "vdd", "vdd"]]]),
        ("group", inline_table(kind="pfet", w=pw, l=pl, multiplier=1, pattern="parallel"), [["PX1", ["px1", "px1", "vdd", "vdd"]]]),
        ("mirror", inline_table(kind="pfet", w=pw, l=pl, multiplier=1,
                                ratio=[1, P5_UNITS, 1, 1] + [o["units"]["flat"] for o in flat_src], pattern="interdigitated"),
         [["PD2", ["pg2", "pg2", "vdd", "vdd"]], ["P5", ["y", "pg2", "vdd", "vdd"]], ["PF", ["nf", "pg2", "vdd", "vdd"]],
          ["PFT", ["nft", "pg2", "vdd", "vdd"]]]
         + [[f"P{o['port'].upper().replace('_', '')}", [o["port"], "pg2", "vdd", "vdd"]] for o in flat_src]),
        ("group", inline_table(kind="pfet", w=pw, l=pl, multiplier=1, pattern="parallel"), [["PX2", ["px2", "px2", "vdd", "vdd"]]]),
        ("mirror", inline_table(kind="nfet", w=b.fine[0], l=b.fine[1], multiplier=1,
                                ratio=[FINE, 2 * FINE, 1, NS2_FINE * FINE] + [u for _, _, u in fine_ptat], pattern="interdigitated"),
         [["ND", ["nd", "nd", "vss", "vss"]], ["NT1", ["t1", "nd", "vss", "vss"]], ["NE2", ["t2", "nd", "vss", "vss"]],
          ["NS2", ["su", "nd", "vss", "vss"]]] + [[n, [port, "nd", "vss", "vss"]] for n, port, _ in fine_ptat]),
        ("mirror", inline_table(kind="nfet", w=b.fine[0], l=b.fine[1], multiplier=1,
                                ratio=[FINE, 2 * FINE] + [u for _, _, u in fine_flat], pattern="interdigitated"),
         [["NFT", ["nft", "nft", "vss", "vss"]], ["NT2", ["t2", "nft", "vss", "vss"]]]
         + [[n, [port, "nft", "vss", "vss"]] for n, port, _ in fine_flat]),
        ("mirror", inline_table(kind="nfet", w=SINK_UNIT[0], l=SINK_UNIT[1], multiplier=1,
                                ratio=[1] + [o["units"]["flat"] for o in flat_snk], pattern="interdigitated"),
         [["NF", ["nf", "nf", "vss", "vss"]]]
         + [[f"N{o['port'].upper().replace('_', '')}", [o["port"], "nf", "vss", "vss"]] for o in flat_snk]),
        ("pair", inline_table(kind="nfet", w=OTA_PAIR[0], l=OTA_PAIR[1], multiplier=b.pair_units, pattern="ABBA"),
         [["N1", ["px1", "rb", "t1", "vss"]], ["N2", ["pg1", "ea", "t1", "vss"]]]),
        ("pair", inline_table(kind="nfet", w=OTA_PAIR[0], l=OTA_PAIR[1], multiplier=b.pair_units, pattern="ABBA"),
         [["N3", ["px2", "y", "t2", "vss"]], ["N4", ["pg2", "ea", "t2", "vss"]]]),
        ("group", inline_table(kind="pfet", w=PST_UNIT[0], l=PST_UNIT[1], multiplier=b.pst_units, pattern="series"),
         [["PST", ["su", "vss", "vdd", "vdd"]]]),
        ("group", inline_table(kind="nfet", w=NST[0], l=NST[1], multiplier=1, pattern="parallel"),
         [["NST", ["pg1", "su", "vss", "vss"]]]),
        ("group", inline_table(kind="nfet", w=NST[0], l=NST[1], multiplier=1, pattern="parallel"),
         [["NST2", ["pg2", "su", "vss", "vss"]]]),
        ("guard", inline_table(kind="ptap", w=0.5, l=0.5), [["GB1", ["vss"]]]),
        ("guard", inline_table(kind="ntap", w=0.5, l=0.5), [["GB2", ["vdd"]]]),
    ]
    return dev


def bias_toml(d: Design, bv: BiasVerdict) -> str:
    """The [bias] section (cci_bias, read by douprim.cells) and its [sizer_bias] choice."""
    b = bv.bias
    tt = bv.currents["tt"]

    lines = [
        "[bias]",
        f"ports = {names_toml(BIAS_PORTS)}",
        f'pnp = "{b.pnp}"         # the 1:N PNP array, N = {b.n}',
        f"ptat_ua = {b.i_unit * 1e6:g}      # each PTAT branch at tt (PD1, P1, P2)",
        f"flat_unit_ua = {b.i_unit * 1e6:g} # one flat PMOS unit at tt (PD2; P5 is {P5_UNITS} units)",
        f"tail_share = {b.tail_share:g}    # the tail reference's VEB/R share; the rest is PTAT",
        "outputs_ua = {" + ", ".join(f"{k} = {x * 1e6:.4g}" for k, x in tt.items()) + "}   # at tt",
        'triode = ["NS2"]   # the start-up sense, pulled to vss once the cell runs',
        'off = ["NST", "NST2"]  # the start-up pull-downs, below their pinch-off once the cell runs',
        "",
    ] + device_tables("bias", bias_devices(d, b))
    return "\n".join(lines) + "\n" + bias_choice_toml(b)


BIAS_REPORT = ROOT / "docs" / "bias-sizing.md"


def bias_report(data, d: Design, bv: BiasVerdict, tried: list, c_scale: float = 1.0) -> str:
    b = bv.bias
    lo, hi = window(data.spec)
    corners = list(data.corners)
    outs = bias_outputs(d, b)
    L = [f"<!-- generated by douprim.sizer ({COMMAND}, make size; or {COMMAND} --bias-only); do not edit -->",
         "# cci_bias sized for the sized core",
         "",
         f"Run: `{COMMAND}` (make size, after the core's search) or `{COMMAND} --bias-only` (the core of "
         "design/integrator.toml as it stands). Inputs: the kit's values per corner (data/kit_corners.csv: the "
         "xhigh_po_0p69 string per um with the card's TC restored, the PNPs' VEB at 1 uA and 125 nA) and the ACM "
         "fit (data/acm_fit.csv). No simulation is run here; the cell is simulated in the bias study (`make "
         "bias-study`, bias study document). It writes the [bias] section of design/integrator.toml.",
         "",
         "## The cell (architecture 2.3)",
         "",
         "Two loops on one 1:N array of pnp_05v5 (QA one unit in the middle of QB's N, bases and collectors on vss):",
         "",
         "- PTAT: P1 feeds QA's emitter `ea`, P2 the xhigh_po string RP from `rb` to QB's emitter `eb`. An NMOS "
         "pair (N1 on `rb`, N2 on `ea`) on a tail of twice the loop's current (NT1) steers into PD1, the diode of "
         "the PTAT PMOS mirror, and a matched dummy diode PX1; PD1 carries half the tail only with the pair "
         "balanced, so the loop holds V(rb) = V(ea) and each branch carries dVEB / RP, dVEB = eta phi_t ln N.",
         "- Flat: P5 feeds the string R2 from `y` to vss; a pair (N3 on `y`, N4 on `ea`) on a tail of twice the "
         "flat unit (NT2) and one fine PTAT unit (NE2, which starts the loop from zero) steers into PD2 and the "
         "dummy PX2: I = VEB(QA) / R2. With the card's TC the string's fall with temperature "
         "nearly cancels VEB's, so the law stays flat over temperature and follows the sheet resistance over process. "
         "No loop has a compensation capacitor: each has one high-impedance node (the first form, an OTA "
         "driving the mirror through an NMOS with a MiM at its output, rang in the core-on-bias transient).",
         "- NMOS mirrors: ND (the PTAT law in fine units of a tenth: the PTAT pair's tail, the flat loop's start, the start-up's sense NS2, "
         "the tails' PTAT parts), NFT (the flat law in fine units: the tails' flat parts), NF (the flat law in "
         "sink units: isnk, icm). PMOS flat outputs: ib1a, ib1b of both cores.",
         "- Start-up (design review R7): PST, a long PMOS with its gate on vss, charges `su`; NS2 holds `su` at "
         "vss once the PTAT current runs; while `su` is high (the zero-current state), NST and NST2 pull PD1's and "
         "PD2's diodes down and both loops conduct.",
         "- Only the pair's tail follows a PTAT share (review C8): the tail reference is (1 - s) PTAT + s flat, "
         "two NMOS outputs on one node; I0's reference (icm, for the common-mode loop), the sinks and ib1 are flat.",
         "",
         "## The choice",
         "",
         f"Searched: N in {list(BIAS_N)}, tail share s in {TAIL_SHARES[0]:g}-{TAIL_SHARES[-1]:g} by 1/{FINE}, the "
         f"trickle's units {list(PST_UNITS)}, the pairs' units a side {list(OTA_PAIR_UNITS)}, the fine unit "
         f"{[f'{w:g}/{l:g}' for w, l in FINE_UNITS]}: {len(tried)} candidates, {sum(v.ok for v in tried)} meet every "
         "condition below. The winner has the widest room of f_u in the window, then the share nearest the "
         f"core's own ({d.tail_veb:g}, on which its C was centred), then the smaller parts.",
         "",
         "| part | size |",
         "|---|---|",
         f"| QA, QB | pnp_05v5_{b.pnp}, 1 : {b.n} (centroid array) |",
         f"| RP | {b.rp_units} x xhigh_po_0p69 {b.rp_l:g} um: {xres(data, 'tt', b.rp_units, b.rp_l) / 1e3:.1f} kOhm at tt |",
         f"| R2 | {b.r2_units} x xhigh_po_0p69 {b.r2_l:g} um: {xres(data, 'tt', b.r2_units, b.r2_l) / 1e6:.3f} MOhm at tt |",
         f"| PMOS mirrors | units of pfet {P_UNIT[0]:g}/{P_UNIT[1]:g}, {micro(b.i_unit)} uA a unit at tt |",
         f"| pairs N1/N2, N3/N4 | nfet {b.pair_units} x {OTA_PAIR[0]:g}/{OTA_PAIR[1]:g} a side, tails {micro(2 * b.i_unit)} uA |",
         f"| PX1, PX2 | pfet {P_UNIT[0]:g}/{P_UNIT[1]:g} dummy diodes (the pairs' other drains) |",
         f"| fine NMOS unit | nfet {b.fine[0]:g}/{b.fine[1]:g}, {micro(b.i_unit / FINE)} uA a unit |",
         f"| sink unit | nfet {SINK_UNIT[0]:g}/{SINK_UNIT[1]:g}, {micro(b.i_unit)} uA a unit |",
         f"| PST | pfet {b.pst_units} x {PST_UNIT[0]:g}/{PST_UNIT[1]:g} in series |",
         f"| NST | nfet {NST[0]:g}/{NST[1]:g} |",
         f"| tail share s | {b.tail_share:g} |",
         "",
         "## Each output at the seven corners (the card's TC restored), uA",
         "",
         "| port | kind | " + " | ".join(corners) + " |",
         "|---|---|" + "---:|" * len(corners)]
    for o in outs:
        L.append(f"| {o['port']} | {o['kind']} | " + " | ".join(f"{bv.currents[c][o['port']] * 1e6:.3f}" for c in corners) + " |")
    L += ["",
          "| law over tt | " + " | ".join(corners) + " |",
          "|---|" + "---:|" * len(corners)]
    for key, name in (("ptat", "PTAT"), ("flat", "flat"), ("tail", "tail mix")):
        L.append(f"| {name}, with TC | " + " | ".join(f"{bv.laws[c][key]:.3f}" for c in corners) + " |")
        L.append(f"| {name}, without TC | " + " | ".join(f"{bv.laws_notc[c][key]:.3f}" for c in corners) + " |")
    fl = [bv.laws[c]["flat"] for c in corners]
    L += ["",
          f"The flat law spans {min(fl):.3f}-{max(fl):.3f} of tt with the card's TC (the core holds "
          f"{FLAT_SPREAD[0]:g}-{FLAT_SPREAD[1]:g}, review C8). Without the TC (ngspice's own model) the same "
          "cell would read the other row; every bench of the project restores the TC (douprim.spice).",
          "",
          "## f_u at the bias cell's tail law",
          "",
          "The core's K_core (core sizing document) with the tail at the mix above, per corner, and times the "
          "simulated K calibration: K_core of the two cores on this bias cell from their AC unity crossing "
          "over the sizer's K_core at the same corner (data/k_calibration.csv, written by the core AC study; "
          "design review, findings D2 and P6). The bias stage "
          "sets the core's tail share to the bias cell's and centres the calibrated spread on the window's "
          f"geometric middle by the MiM: the core search's C times c_scale = {c_scale:g} (with its wiring).",
          "",
          "| corner | tail / tt | Gm, uS | f_u by the sizer, kHz | K calibration | f_u calibrated, kHz |",
          "|---|---:|---:|---:|---:|---:|"]
    for f, f0 in zip(bv.fu, bv.fu_sizer):
        L.append(f"| {f['corner']} | {bv.laws[f['corner']]['tail']:.3f} | {micro(f['gm_deg'])} | {f0['fu'] / 1e3:.2f} | "
                 f"{f['kcal']:.3f} | {f['fu'] / 1e3:.2f} |")
    f_lo, f_hi = lowest(bv.fu, "fu"), highest(bv.fu, "fu")
    L += ["",
          f"Calibrated: {f_lo['fu'] / 1e3:.2f} kHz ({f_lo['corner']}) to {f_hi['fu'] / 1e3:.2f} kHz ({f_hi['corner']}) "
          f"against {lo / 1e3:g}-{hi / 1e3:g} kHz, a spread of {f_hi['fu'] / f_lo['fu']:.3f} against "
          f"{hi / lo:.3f}: {bv.fu_room * 100:.1f}% (ln) of room on each side once centred. The calibration was "
          "measured on the design the core AC study names; the study on this design is the figure that counts.",
          "",
          "| tail share s (N, trickle, pair, fine unit of the winner) | calibrated f_u low, kHz | high, kHz | room once centred, % | meets all |",
          "|---|---:|---:|---:|---|"]
    for v in tried:
        x = v.bias
        if (x.n, x.pst_units, x.pair_units, x.fine) != (b.n, b.pst_units, b.pair_units, b.fine):
            continue
        L.append(f"| {x.tail_share:g} | {lowest(v.fu, 'fu')['fu'] / 1e3:.2f} | {highest(v.fu, 'fu')['fu'] / 1e3:.2f} | "
                 f"{v.fu_room * 100:+.1f} | {'yes' if v.ok else 'no: ' + v.fails[0]} |")
    names = list(next(iter(bv.margins.values())))
    L += ["",
          "## Margins (the fitted ACM), mV; the start-up ratio",
          "",
          f"Every bias transistor's margin to saturation at its current (the sizer asks {BIAS_MARGIN_V * 1e3:g} mV) "
          f"and NS2's sink over the trickle (asked {STARTUP_RATIO_MIN:g}):",
          "",
          "| device | " + " | ".join(corners) + " |",
          "|---|" + "---:|" * len(corners)]
    for n in names:
        if n == "start-up ratio":
            L.append(f"| {n} | " + " | ".join(f"{bv.margins[c][n]:.2f}" for c in corners) + " |")
        else:
            L.append(f"| {n} | " + " | ".join(f"{bv.margins[c][n] * 1e3:+.0f}" for c in corners) + " |")
    L += ["",
          "Compliance at the voltages the core puts on the outputs (the core's stack at the bias cell's laws, its "
          "output at I0 +- 0.5/M uA, its input at rest and at +-2 uA), mV:",
          "",
          "| output | " + " | ".join(corners) + " |",
          "|---|" + "---:|" * len(corners)]
    for what in ("sinks", "ib1 sources", "tail reference"):
        L.append(f"| {what} | " + " | ".join(f"{bv.compliance[c][what] * 1e3:+.0f}" for c in corners) + " |")
    L.append("| the core's least margin | " + " | ".join(
        f"{bv.compliance[c]['core least'][2] * 1e3:+.0f} ({bv.compliance[c]['core least'][1]})" for c in corners) + " |")
    L += ["",
          "## Not met",
          ""] + ([f"- {x}" for x in bv.fails] if bv.fails else ["Nothing: every condition of the bias sizer holds."])
    L += ["",
          "## Not done here",
          "",
          "- The pairs' offsets and the mirrors' mismatch are not in these figures (no mismatch run of the cell yet): "
          "a 1% error in a tail's 2:1 ratio moves the PTAT loop's balance by about 0.7 mV (1.3% of dVEB).",
          "- The loops' stability is not modelled; the bias study's power-up transients are its first look.",
          "- icm (2 I0 for the common-mode loop) is sized here, but its compliance waits for that loop (the "
          "subtractor issue); the subtractor's own bias currents are not known yet and have no output.",
          "- The PNP's VEB at the branch current is interpolated between the kit run's 1 uA and 125 nA points "
          "(logarithmic); dVEB is the kit run's, scaled by ln N / ln 8.",
          ""]
    return "\n".join(L)
