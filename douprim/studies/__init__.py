"""Design studies, each run by a command and writing one generated document in docs/.

Library code never imports these modules (architecture, section 3)."""
import sys
from pathlib import Path


def finish(name: str, text: str, doc: Path | None, verdicts: dict, note: str = "") -> int:
    """A study's end: print its document, write it to doc (None: not written), and return 1 naming
    every missed target of verdicts (target -> (met, why)) on stderr, 0 when all are met; a study
    that judged no target returns 1 too."""
    print(text)
    if doc is not None:
        doc.write_text(text)
        print(f"wrote {doc}{note}")
    if not verdicts:
        print(f"{name}: no target was judged", file=sys.stderr)
        return 1
    missed = [k for k, (ok, _) in verdicts.items() if not ok]
    if missed:
        print(f"{name}: targets missed: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0
