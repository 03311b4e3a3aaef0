"""The sizer's command (python3 -m douprim.sizer, make size; --bias-only; --no-write)."""
from __future__ import annotations

import argparse
import sys

import douprim.sizer
from douprim.sizer.data import DESIGN, SizerError, load
from douprim.sizer.core import Verdict
from douprim.sizer.core_search import Choice, choices, forms, read_choice, search
from douprim.sizer.core_report import REPORT, design_toml, report
from douprim.sizer.bias import BiasVerdict, settled_bias_stage
from douprim.sizer.bias_report import BIAS_REPORT, bias_report, bias_toml


def design_text(v: Verdict, ch: Choice, bv: BiasVerdict) -> str:
    """The whole design file: the core, its choice, the bias cell and its choice."""
    return design_toml(v.design, v, ch) + "\n" + bias_toml(v.design, bv)


def size(data, jobs: int = 4) -> tuple[Verdict, Choice, tuple]:
    """The core's search over every candidate choice."""
    return search(data, choices(), jobs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=douprim.sizer.__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--no-write", action="store_true", help="print the report only")
    ap.add_argument("--jobs", type=int, default=4, help="processes for the search's first pass")
    ap.add_argument("--bias-only", action="store_true",
                    help="keep the core of design/integrator.toml (its [sizer] choice) and size the bias cell only")
    args = ap.parse_args(argv)
    try:
        data = load()
        if args.bias_only:
            won = read_choice(DESIGN)
            text = None
        else:
            _, won, stats = size(data, max(1, args.jobs))
        won, v, bv, tried = settled_bias_stage(data, won)
        if not args.bias_only:
            compared = forms(data, won)
            text = report(data, v, won, compared, stats)
        btext = bias_report(data, v.design, bv, tried, won.c_scale)
        design = design_text(v, won, bv)
    except SizerError as exc:
        print(f"douprim.sizer: {exc}", file=sys.stderr)
        return 1
    if text is not None:
        print(text)
    print(btext)
    if not args.no_write:
        DESIGN.write_text(design)
        BIAS_REPORT.write_text(btext)
        if text is not None:
            REPORT.write_text(text)
        print(f"wrote {DESIGN}, {BIAS_REPORT}" + (f" and {REPORT}" if text is not None else ""))
    return 0
