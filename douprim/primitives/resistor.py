"""Poly resistor string: unit resistors of one kind and width, in series.

kind 'high_po' (sky130_fd_pr__res_high_po, about 320 ohm/sq, a temperature coefficient
that ngspice models) or 'xhigh_po' (about 2 kohm/sq, whose body temperature coefficient
ngspice drops: architecture, section 2.3). w is one of the kit's fixed widths and l the
length of one unit, in um. Member i is ratio[i] * multiplier units in series between its
first two nets; the members follow one another along one string (the layout draws them so),
and the third net of every member is the units' body terminal (the substrate under them).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from douprim.primitives.base import ParameterError, Primitive, fmt

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
SHEET = {"high_po": 325.0, "xhigh_po": 2000.0}     # nominal body ohm/sq (models_resistors, res_nom)


@dataclass(frozen=True, kw_only=True)
class ResistorString(Primitive):
    kind: str = "high_po"
    pattern: str = "string"

    PATTERNS: ClassVar[tuple] = ("string",)
    TEMPLATE: ClassVar[str] = "resistor.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::resistor"
    TERMINALS: ClassVar[int] = 3
    LMIN: ClassVar[float] = 0.51     # the drawn body is l - 0.16 um; poly.1a needs 0.35 um
    LMAX: ClassVar[float] = 100.0

    def check(self):
        if self.kind not in SHEET:
            raise ParameterError(f"ResistorString.kind = {self.kind!r} is not one of {list(SHEET)}")
        if self.w not in WIDTHS:
            raise ParameterError(f"ResistorString.w = {fmt(self.w)} um is not one of the kit's "
                                 f"widths {list(WIDTHS)}")
        if not self.LMIN <= self.l <= self.LMAX:
            raise ParameterError(f"ResistorString.l = {fmt(self.l)} um is outside "
                                 f"{self.LMIN}-{self.LMAX} um a unit")
        if self.fingers != 1:
            raise ParameterError("ResistorString.fingers is 1 (units are in series)")

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__res_{self.kind}_{fmt(self.w).replace('.', 'p')}"

    def nominal_ohm(self, member: int = 0) -> float:
        """Body resistance of one member at the nominal sheet resistance (heads left out)."""
        return self.ratio[member] * self.multiplier * SHEET[self.kind] * self.l / self.w
