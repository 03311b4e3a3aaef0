"""Bench post-processing: figures computed from what a simulation printed."""
import math


def finite(what: str, value, error: type[Exception] = ValueError) -> float:
    """value as a finite float; `error` naming `what` for a bool, a non-number, an infinity or a NaN
    (the one number check of the measurements and the studies)."""
    if isinstance(value, bool):
        raise error(f"{what} = {value!r} is not a number")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise error(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(x):
        raise error(f"{what} = {value!r} is not finite")
    return x
