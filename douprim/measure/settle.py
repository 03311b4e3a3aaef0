"""Settling time: from a given start, the time after which a trace stays within a band
(a fraction of the reference value) until the trace ends."""
from __future__ import annotations

import numpy as np


class SettleError(ValueError):
    """The trace is empty, garbled or shorter than its time axis."""


def settle_time(t, x, ref: float, band: float = 0.02, start: float = 0.0):
    """Seconds from `start` until x stays within band*|ref| of ref to the end of the trace.

    Returns 0.0 when x is within the band at every sample from `start` on, None when its last
    sample is outside (it never settles within the trace). Raises SettleError on an empty or
    unequal pair of arrays, a non-finite sample or reference, or a time axis that goes back."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) == 0:
        raise SettleError("time and trace must be two equal, non-empty rows of samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x)) and np.isfinite(ref)):
        raise SettleError("a sample or the reference is not a finite number")
    if np.any(np.diff(t) < 0):
        raise SettleError("the time axis goes back")
    if ref == 0:
        raise SettleError("a band relative to a zero reference is empty")
    keep = t >= start
    if not np.any(keep):
        raise SettleError("the trace ends before its start time")
    t, x = t[keep], x[keep]
    outside = np.nonzero(np.abs(x - ref) > band * abs(ref))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return None
    return float(t[last + 1] - start)
