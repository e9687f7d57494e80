import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[1] / "pi")]
from pi_measure import average, checked_trace, window  # noqa: E402,F401
from spicebench import MeasureError  # noqa: E402


def ripple(time, value, start, stop):
    """Peak-to-peak over the window."""
    _, v = window(time, value, start, stop)
    return float(np.ptp(v))


def settle_time(time, value, final, tolerance):
    """Time after which the value stays within tolerance of final; fails if it never gets there."""
    time, value = checked_trace(time, value)
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the value is still outside the tolerance at the end of the record")
    return float(time[last + 1])


def code_steps(delay):
    """Step figures of a few codes of a 32-code table: codes 0, 1, 15, 16, 30 and 31 must be there."""
    needed = (0, 1, 15, 16, 30, 31)
    missing = [code for code in needed if code not in delay]
    if missing:
        raise MeasureError("no delay for code " + ", ".join(str(code) for code in missing))
    if not all(np.isfinite(delay[code]) for code in needed):
        raise MeasureError("a delay is not finite")
    return {
        "delay16": delay[16],
        "mean": (delay[31] - delay[0]) / 31,
        "carry": delay[16] - delay[15],
        "first": delay[1] - delay[0],
        "last": delay[31] - delay[30],
        "below": delay[16] - delay[0],
        "above": delay[31] - delay[16],
    }
