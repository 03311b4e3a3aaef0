"""PNP array: the kit's vertical PNPs (pnp_05v5, emitter in an n-well base, the substrate
as collector) as unit devices of one size, member i of ratio[i] * multiplier units.

w and l are the emitter's sides in um: 0.68 (sky130_fd_pr__pnp_05v5_W0p68L0p68) or 3.4
(..._W3p40L3p40), the kit's two fixed devices. Pattern 'centroid' places the units on a square
grid of an odd side with member 0 (one unit) in its middle and the rest around it (the 1:N
array of the bias cell's delta-VEB, architecture 2.3); 'row' places them in member order.
The nets of a member are collector, base, emitter. Its Magic generator comes with the layout
primitives of Part 2 (architecture, section 10, item 8): until then the array is a netlist only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import ParameterError, Primitive, fmt

SIZES = {0.68: "W0p68L0p68", 3.4: "W3p40L3p40"}


@dataclass(frozen=True, kw_only=True)
class PnpArray(Primitive):
    ratio: tuple = (1, 8)
    pattern: str = "centroid"

    PATTERNS: ClassVar[tuple] = ("centroid", "row")
    TEMPLATE: ClassVar[str] = "pnp.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::pnp"
    TERMINALS: ClassVar[int] = 3

    def check(self):
        if self.w != self.l or self.w not in SIZES:
            raise ParameterError(f"PnpArray: emitter {fmt(self.w)} x {fmt(self.l)} um is not one of the "
                                 f"kit's pnp_05v5 sizes {[fmt(s) for s in SIZES]} (square)")
        if self.fingers != 1:
            raise ParameterError("PnpArray.fingers is 1 (a PNP is one emitter)")
        if self.pattern == "centroid" and len(self.ratio) != 2:
            raise ParameterError(f"PnpArray: pattern 'centroid' places two members (one unit in the middle of "
                                 f"the other's), not ratio {self.ratio}")
        if self.pattern == "centroid":
            total = self.multiplier * sum(self.ratio)
            side = math.isqrt(total)
            if self.multiplier != 1 or self.ratio[0] != 1 or side * side != total or side % 2 == 0:
                raise ParameterError(f"PnpArray: pattern 'centroid' needs one unit of member 0 in the middle of "
                                     f"an odd square, not ratio {self.ratio} x {self.multiplier}")

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__pnp_05v5_{SIZES[self.w]}"

    @property
    def units(self) -> int:
        return self.multiplier * sum(self.ratio)

    def order(self) -> list[list[int]]:
        """Member index of each unit, row by row ('centroid': member 0 in the middle; the others
        in member order around it)."""
        counts = [r * self.multiplier for r in self.ratio]
        flat = [i for i, c in enumerate(counts) for _ in range(c)]
        if self.pattern == "row":
            return [flat]
        side = math.isqrt(len(flat))
        rest = flat[1:]
        mid = len(flat) // 2
        grid = rest[:mid] + [0] + rest[mid:]
        return [grid[r * side:(r + 1) * side] for r in range(side)]
