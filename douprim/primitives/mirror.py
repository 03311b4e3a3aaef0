"""Current mirror 1:M (or 1:M1:M2...): member 0 is the diode-connected input.

Each member has ratio[i] * multiplier unit devices with a common source and
gate. Pattern 'interdigitated' spreads the members' units evenly along one row;
'AB' places them side by side.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import MosPrimitive, ParameterError


@dataclass(frozen=True, kw_only=True)
class Mirror(MosPrimitive):
    ratio: tuple = (1, 1)
    pattern: str = "interdigitated"

    PATTERNS: ClassVar[tuple] = ("interdigitated", "AB")
    TEMPLATE: ClassVar[str] = "mirror.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::mirror"

    def check(self):
        super().check()
        if len(self.ratio) < 2:
            raise ParameterError(f"Mirror.ratio = {self.ratio!r}: a mirror has an input and at "
                                 "least one output")

    def netlist(self, members: list) -> str:
        text = super().netlist(members)
        d, g = members[0][1][0], members[0][1][1]
        if d != g:
            raise ParameterError(f"Mirror input {members[0][0]} must be diode-connected "
                                 f"(drain {d} is not its gate {g})")
        gates = {m[1][1] for m in members}
        sources = {m[1][2] for m in members}
        if len(gates) != 1 or len(sources) != 1:
            raise ParameterError("Mirror members must share one gate and one source net")
        return text

    def order(self) -> list[int]:
        """Member index of each unit, left to right: interdigitated spreads each member evenly."""
        counts = [r * self.multiplier for r in self.ratio]
        if self.pattern == "AB":
            return [i for i, c in enumerate(counts) for _ in range(c)]
        slots = []
        for i, c in enumerate(counts):
            slots += [((k + 0.5) / c, i) for k in range(c)]
        return [i for _, i in sorted(slots)]
