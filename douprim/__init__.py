"""Douprim: Python layout primitives for current-mode companding filters on SKY130."""

__version__ = "0.1.0"
