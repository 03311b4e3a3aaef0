"""Douprim: Python layout primitives for current-mode companding filters on SKY130."""

from pathlib import Path

__version__ = "0.1.0"

# the project's root: benches, cells, design and build/ are found from it
ROOT = Path(__file__).resolve().parent.parent
