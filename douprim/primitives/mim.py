"""MiM capacitor array: `multiplier` unit caps of W x L um (cap_mim_m3_1), in parallel,
on a grid that shares the bottom plate (met3); the top plate is wired on met4."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import ClassVar

from douprim import pdk
from douprim.primitives.base import ParameterError, Primitive, fmt


@dataclass(frozen=True, kw_only=True)
class MimArray(Primitive):
    pattern: str = "grid"

    PATTERNS: ClassVar[tuple] = ("grid",)
    TEMPLATE: ClassVar[str] = "mim.spice.j2"
    MAGIC_PROC: ClassVar[str] = "douprim::mim"
    TERMINALS: ClassVar[int] = 2
    FF_PER_UM2: ClassVar[float] = 2.0   # cap_mim_m3_1 nominal area capacitance (architecture 2.3)

    def check(self):
        for name in ("w", "l"):
            v = getattr(self, name)
            if not pdk.MIM["smin"] <= v <= pdk.MIM["smax"]:
                raise ParameterError(f"MimArray.{name} = {fmt(v)} um is outside the unit cap's "
                                     f"{pdk.MIM['smin']}-{pdk.MIM['smax']} um")
        if self.fingers != 1 or self.ratio != (1,):
            raise ParameterError("MimArray: fingers and ratio are 1 (units are all alike)")

    @property
    def model(self) -> str:
        return pdk.MIM["model"]

    @property
    def columns(self) -> int:
        return math.ceil(math.sqrt(self.multiplier))

    def nominal_pf(self) -> float:
        """Area capacitance only, at the nominal 2.0 fF/um2."""
        return self.multiplier * self.w * self.l * self.FF_PER_UM2 / 1000.0
