"""Matched pair: two equal devices, side A and side B, each of `multiplier` units.

Pattern ABBA places the units common-centroid in one row (multiplier must be
even); AB places side A beside side B.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import MosPrimitive, ParameterError


@dataclass(frozen=True, kw_only=True)
class Pair(MosPrimitive):
    ratio: tuple = (1, 1)
    pattern: str = "ABBA"

    PATTERNS: ClassVar[tuple] = ("ABBA", "AB")
    TEMPLATE: ClassVar[str] = "pair.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::pair"

    def check(self):
        super().check()
        if self.ratio != (1, 1):
            raise ParameterError(f"Pair.ratio = {self.ratio!r}: a matched pair is (1, 1)")
        if self.pattern == "ABBA" and self.multiplier % 2:
            raise ParameterError(f"Pair.multiplier = {self.multiplier}: pattern ABBA needs an even "
                                 "number of units a side")

    def order(self) -> str:
        """Left-to-right unit order of the row, A and B."""
        if self.pattern == "AB":
            return "A" * self.multiplier + "B" * self.multiplier
        return "ABBA" * (self.multiplier // 2)
