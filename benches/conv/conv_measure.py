import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spicebench import MeasureError, read_table  # noqa: E402,F401


# CROSSINGS

def crossings(time, value, level, band):
    """Rising and falling crossings of level, by linear interpolation.

    An edge counts once the signal has passed level + band (rising) or level - band (falling) since
    the last opposite edge, and takes the last crossing of level before that, so ringing near the
    threshold gives one edge.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not band > 0:
        raise MeasureError("the hysteresis band must be positive")

    rising, falling = [], []
    state = None
    last_cross = None
    for index in range(1, value.size):
        v0, v1 = value[index - 1] - level, value[index] - level
        if (v0 > 0) != (v1 > 0):
            last_cross = time[index - 1] + (time[index] - time[index - 1]) * v0 / (v0 - v1)
        if value[index] > level + band and state != "high":
            if state is not None:
                rising.append(last_cross)
            state = "high"
        elif value[index] < level - band and state != "low":
            if state is not None:
                falling.append(last_cross)
            state = "low"
    return np.array(rising), np.array(falling)


# DUTY CYCLE

def duty_cycle(time, value, level, band, start, cycles, period):
    """Duty cycle in percent over whole periods from the first rising edge after start.

    The high time of each period runs from its rising edge to the one falling edge before the next
    rising edge. The periods must all lie within 1 % of the expected one, else the waveform is not
    the clock that was asked for.
    """
    rising, falling = crossings(time, value, level, band)
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise MeasureError(f"{rising.size} rising edges after {start:.4g} s, {cycles + 1} needed")
    rising = rising[: cycles + 1]
    periods = np.diff(rising)
    if np.any(np.abs(periods / period - 1) > 0.01):
        raise MeasureError(f"periods of {periods.min():.4g} to {periods.max():.4g} s, expected {period:.4g} s")
    high = 0.0
    for first, last in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {first:.4g} s")
        high += inside[0] - first
    return 100.0 * high / (rising[-1] - rising[0])


def farthest_from_half(duties):
    """Name and value of the duty cycle farthest from 50 %; the first listed wins a tie."""
    if not duties:
        raise MeasureError("no duty cycles")
    name = max(duties, key=lambda key: abs(duties[key] - 50.0))
    return name, duties[name]


def average(time, value, start, stop):
    """Time average of value over start..stop; the window must lie inside the record."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
