"""The layout primitives: one dataclass, one SPICE template, one Magic Tcl generator each."""
from douprim.primitives.base import ParameterError, Primitive, fmt
from douprim.primitives.group import TransistorGroup
from douprim.primitives.guard import GuardRing
from douprim.primitives.mim import MimArray
from douprim.primitives.mirror import Mirror
from douprim.primitives.pair import Pair
from douprim.primitives.pnp import PnpArray
from douprim.primitives.resistor import ResistorString

KINDS = {"group": TransistorGroup, "pair": Pair, "mirror": Mirror, "mim": MimArray, "guard": GuardRing,
         "resistor": ResistorString, "pnp": PnpArray}

__all__ = ["ParameterError", "Primitive", "fmt", "TransistorGroup", "Pair", "Mirror", "MimArray",
           "GuardRing", "ResistorString", "PnpArray", "KINDS"]
