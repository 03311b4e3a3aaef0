"""Guard ring: a closed, contacted tap ring around a cell's devices.

kind 'ptap' (p+ tap in the substrate, tied to VSS) or 'ntap' (n+ tap in an
n-well, tied to the well's net). w is the ring's width and l its clearance to
the enclosed devices, both in um. The ring holds no device: its SPICE template
writes only a comment, and LVS treats the taps as wires.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import ParameterError, Primitive, fmt


@dataclass(frozen=True, kw_only=True)
class GuardRing(Primitive):
    kind: str = "ptap"
    w: float = 0.5
    l: float = 0.5
    pattern: str = "ring"

    PATTERNS: ClassVar[tuple] = ("ring",)
    TEMPLATE: ClassVar[str] = "guard.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::guard"
    TERMINALS: ClassVar[int] = 1
    WMIN: ClassVar[float] = 0.29    # a contacted tap: licon 0.17 plus 0.06 enclosure a side

    def check(self):
        if self.kind not in ("ptap", "ntap"):
            raise ParameterError(f"GuardRing.kind = {self.kind!r} is not 'ptap' or 'ntap'")
        if self.w < self.WMIN:
            raise ParameterError(f"GuardRing.w = {fmt(self.w)} um is below a contacted tap's "
                                 f"{self.WMIN} um")
        if self.fingers != 1 or self.multiplier != 1 or self.ratio != (1,):
            raise ParameterError("GuardRing: fingers, multiplier and ratio are 1")
