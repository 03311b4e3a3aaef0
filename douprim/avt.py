"""A_VT measured on the kit's mismatch section at tt (architecture, sections 2.4 and 8;
design review, findings R3 and C3).

    python3 -m douprim.avt                  # fixed-seed runs, at most 4 at once; rewrites data/avt_tt_mm.csv
    python3 -m douprim.avt --no-write

Each run (benches/avt.sp.j2, header douprim.spice.header(tt, mismatch=True)) holds COUNT
identical devices of every size in SIZES, each diode-connected with its own current source at
50 nA a square (moderate inversion), and prints each |VGS|. Neighbours (devices 2k and 2k+1)
make a pair; dVGS = VGS(2k) - VGS(2k+1). Runs with the seeds SEEDS follow one another until
every size has at least MIN_PAIRS pairs. A_VT = sigma(dVGS)/sqrt(2) * sqrt(W L), in mV um:
the one-device coefficient, the form of the kit's sw_mm_vth0 constants.

The kit draws its mismatch (AGAUSS in each device's subcircuit parameters) when the netlist is
parsed, anew for every instance; `.option seed=N` in the netlist fixes a run's draws, while
`setseed` or `set rndseed` in the control section come after the parse and leave them to the
clock (found with repeated runs; the ACM fit document, section 4).

Writes (generated, committed): data/avt_tt_mm.csv. Run folders: build/avt/seed<N>/.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from douprim import ROOT, pdk, spice

CSV = ROOT / "data" / "avt_tt_mm.csv"
RUNS = ROOT / "build" / "avt"
COMMAND = "python3 -m douprim.avt"
CORNER = "tt"
ISQ = 50e-9                       # A a square
SIZES = (("nfet", 5.0, 1.0), ("nfet", 5.0, 4.0), ("nfet", 0.5, 8.0),
         ("pfet", 5.0, 1.0), ("pfet", 5.0, 4.0), ("pfet", 0.5, 8.0))
COUNT = 120                       # devices of each size a run (60 pairs)
MIN_PAIRS = 200
SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)    # used in order until every size has MIN_PAIRS pairs
COLUMNS = ["device", "w_um", "l_um", "pairs", "sigma_dvgs_mv", "avt_mv_um", "seeds"]
KIT_GLOBAL = "libs.tech/combined/continuous/models_global.spice"


class AvtError(ValueError):
    """A run that printed too little, a garbled value, or too few pairs."""


def tag(kind: str, w: float, l: float) -> str:
    return f"{kind[0]}{w:g}x{l:g}".replace(".", "p")


def names(count: int = COUNT) -> dict:
    """size -> the printed names of its devices, in order."""
    return {(k, w, l): [f"vgs_{tag(k, w, l)}_{i}" for i in range(count)] for k, w, l in SIZES}


def deck(seed: int, run: int, count: int = COUNT) -> str:
    corner = spice.corners()[CORNER]
    sizes = [{"kind": k, "w": f"{w:g}", "l": f"{l:g}", "tag": tag(k, w, l), "i": f"{ISQ * w / l:.6g}"}
             for k, w, l in SIZES]
    return spice.bench_template("avt.sp.j2").render(
        section=f"{corner['process']}_mm", run=run, seed=seed, count=count, isq=f"{ISQ:g}", sizes=sizes,
        vdd=f"{corner['vdd']:g}", header=spice.header(corner, mismatch=True))


_LINE = re.compile(r"^\s*(vgs_\w+)\s*=\s*(\S+)\s*$")


def parse_vgs(text: str, wanted: list[str]) -> dict:
    """name -> |VGS| for every wanted name: exactly one 'name = number' line each. A missing,
    repeated, garbled or non-finite value fails."""
    seen: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if m:
            seen.setdefault(m[1].lower(), []).append(m[2])
    out = {}
    for n in wanted:
        vals = seen.get(n.lower(), [])
        if len(vals) != 1:
            raise AvtError(f"{n}: {len(vals)} printed values, not one")
        try:
            x = float(vals[0])
        except ValueError:
            raise AvtError(f"{n} = {vals[0]!r} is not a number") from None
        if not math.isfinite(x) or not 0.0 < x < 1.8:
            raise AvtError(f"{n} = {vals[0]} is not a gate-source voltage of a conducting device")
        out[n] = x
    return out


def pair_differences(vgs) -> np.ndarray:
    """dVGS of neighbours (2k, 2k+1); an odd count fails (one device would be left unpaired)."""
    v = np.asarray(vgs, float)
    if v.ndim != 1 or v.size < 2 or v.size % 2:
        raise AvtError(f"{v.size} devices do not make whole pairs")
    if not np.all(np.isfinite(v)):
        raise AvtError("a VGS is not finite")
    return v[0::2] - v[1::2]


@dataclass(frozen=True)
class Avt:
    pairs: int
    sigma_dvgs_mv: float
    avt_mv_um: float


def a_vt(dvgs, w: float, l: float, min_pairs: int = MIN_PAIRS) -> Avt:
    """sigma(dVGS) (sample standard deviation, mV) and A_VT = sigma/sqrt(2) * sqrt(W L) (mV um)."""
    d = np.asarray(dvgs, float)
    if d.ndim != 1 or d.size < min_pairs:
        raise AvtError(f"{d.size} pairs, fewer than {min_pairs}")
    if not np.all(np.isfinite(d)):
        raise AvtError("a dVGS is not finite")
    if not (w > 0 and l > 0):
        raise AvtError(f"W = {w}, L = {l} um must be positive")
    sigma = float(np.std(d, ddof=1)) * 1e3
    return Avt(int(d.size), sigma, sigma / math.sqrt(2.0) * math.sqrt(w * l))


def kit_global(name: str, text: str | None = None) -> float:
    """One matching constant of the kit's models_global.spice (a `+ name = number` line); a name
    given not once, or not as a number, fails."""
    text = pdk.kit_file(KIT_GLOBAL).read_text() if text is None else text
    m = re.findall(rf"^\+\s*{re.escape(name)}\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*(?:;.*)?$", text, re.M)
    if len(m) != 1:
        raise AvtError(f"the kit's models_global has no single {name} line")
    return float(m[0])


def kit_coefficients(text: str | None = None) -> dict:
    """kind -> the kit's sw_mm_vth0 constant (mV um) from models_global.spice."""
    text = pdk.kit_file(KIT_GLOBAL).read_text() if text is None else text
    return {kind: kit_global(f"sw_mm_vth0_sky130_fd_pr__{kind}_01v8", text) * 1e3 for kind in ("nfet", "pfet")}


def kit_geometry_factor(kind: str, w: float, l: float) -> float:
    """The factor the kit's nfet_01v8 card multiplies its mismatch term by (its delvto line:
    (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)); the pfet_01v8 card adds its
    mismatch term unscaled. For comparison only."""
    if kind == "pfet":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def run_seed(seed: int, run: int, folder: Path | None = None, count: int = COUNT) -> dict:
    """size -> list of |VGS| of one run."""
    folder = folder or RUNS / f"seed{seed}"
    want = names(count)
    flat = [n for ns in want.values() for n in ns]
    spice.run(deck(seed, run, count), folder, flat)
    got = parse_vgs((folder / "run.log").read_text(), flat)
    return {size: [got[n] for n in ns] for size, ns in want.items()}


def measure(jobs: int = 4) -> tuple[dict, list[int]]:
    """Runs seeds in order (up to 4 at once) until every size has MIN_PAIRS pairs; returns
    size -> dVGS array and the seeds used."""
    per_run = COUNT // 2
    runs_needed = math.ceil(MIN_PAIRS / per_run)
    if runs_needed > len(SEEDS):
        raise AvtError(f"{len(SEEDS)} seeds give fewer than {MIN_PAIRS} pairs")
    seeds = list(SEEDS[:runs_needed])
    with ThreadPoolExecutor(max(1, min(jobs, 4))) as pool:
        results = list(pool.map(lambda a: run_seed(a[1], a[0] + 1), enumerate(seeds)))
    d = {size: np.concatenate([pair_differences(r[size]) for r in results]) for size in results[0]}
    return d, seeds


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args(argv)
    try:
        dvgs, seeds = measure(args.jobs)
        kit = kit_coefficients()
        rows = []
        for (kind, w, l), d in dvgs.items():
            a = a_vt(d, w, l)
            rows.append({"device": kind, "w_um": w, "l_um": l, "pairs": a.pairs, "sigma_dvgs_mv": a.sigma_dvgs_mv,
                         "avt_mv_um": a.avt_mv_um, "seeds": " ".join(str(s) for s in seeds)})
    except (AvtError, spice.SimError, pdk.PdkError) as exc:
        print(f"douprim.avt: {exc}", file=sys.stderr)
        return 1
    print("device  W/L     pairs  sigma(dVGS) mV  A_VT mV um  kit sw_mm_vth0  kit x its geometry factor")
    for r in rows:
        k = kit[r["device"]]
        print(f"{r['device']:6s}  {r['w_um']:g}/{r['l_um']:<5g} {r['pairs']:5d}  {r['sigma_dvgs_mv']:14.3f}  "
              f"{r['avt_mv_um']:10.3f}  {k:14.3f}  {k * kit_geometry_factor(r['device'], r['w_um'], r['l_um']):10.3f}")
    rel = 1.0 / math.sqrt(2.0 * (min(r["pairs"] for r in rows) - 1))
    print(f"(a sample sigma over {min(r['pairs'] for r in rows)} pairs scatters about +-{rel * 100:.1f} % at 1 sigma; "
          "the kit's coefficients are printed for comparison, not as a limit)")
    if not args.no_write:
        head = [f"generated by douprim.avt ({COMMAND}, make avt); do not edit",
                f"deck: benches/avt.sp.j2 with the kit's {spice.corners()[CORNER]['process']}_mm section "
                f"(douprim.spice.header(tt, mismatch=True)), {len(seeds)} runs, .option seed = "
                f"{', '.join(str(s) for s in seeds)}, run folders build/avt/seed<N>/",
                f"each run: {COUNT} devices of each size, diode-connected at {ISQ * 1e9:g} nA a square, "
                "source and bulk at the rail; neighbours (2k, 2k+1) make a pair",
                "sigma_dvgs_mv: sample standard deviation of dVGS; avt_mv_um = sigma_dvgs/sqrt(2)*sqrt(W*L) "
                "(one device's coefficient, the form of the kit's sw_mm_vth0)",
                f"the kit's sw_mm_vth0 (models_global): nfet_01v8 {kit['nfet']:g}, pfet_01v8 {kit['pfet']:g} mV um; "
                "the nfet card scales its term by a geometry factor, the pfet card does not"]
        text = "".join(f"# {h}\n" for h in head) + ",".join(COLUMNS) + "\n"
        for r in rows:
            text += (f"{r['device']},{r['w_um']:g},{r['l_um']:g},{r['pairs']},{r['sigma_dvgs_mv']:.4f},"
                     f"{r['avt_mv_um']:.4f},{r['seeds']}\n")
        CSV.parent.mkdir(parents=True, exist_ok=True)
        CSV.write_text(text)
        print(f"wrote {CSV.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
