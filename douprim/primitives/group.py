"""Transistor group: one logical device made of identical unit devices.

Units in parallel make a wide device; units in series make a long one. Built
from one unit, two groups keep an exact W/L ratio in the long-channel model
(series units of one gate are one device of the summed length), which is how
M1 (units in parallel) and M2 (units in series) of the core set their ratio.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import MosPrimitive, ParameterError


@dataclass(frozen=True, kw_only=True)
class TransistorGroup(MosPrimitive):
    pattern: str = "parallel"

    PATTERNS: ClassVar[tuple] = ("parallel", "series")
    TEMPLATE: ClassVar[str] = "group.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::group"

    def check(self):
        super().check()
        if self.ratio != (1,):
            raise ParameterError(f"TransistorGroup.ratio = {self.ratio!r}: a group is one device, ratio (1,)")

    @property
    def w_over_l(self) -> float:
        """Effective W/L of the whole group."""
        unit = self.fingers * self.w / self.l
        return unit * self.multiplier if self.pattern == "parallel" else unit / self.multiplier
