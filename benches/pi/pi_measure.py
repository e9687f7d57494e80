import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spicebench import MeasureError, read_table  # noqa: E402,F401


# EDGES

def checked_trace(time, value):
    """Time and value as arrays, after checking that they form one trace."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def window(time, value, start, stop):
    """Samples from start to stop; fails on a window outside the record or without samples."""
    time, value = checked_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return time[inside], value[inside]


def average(time, value, start, stop):
    """Time average over the window, trapezoidal, so uneven steps weigh by their length."""
    t, v = window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def edges(time, value, level, band):
    """Rising and falling crossings of level, by linear interpolation.

    A crossing counts only once the signal has gone past level + band (rising) or level - band
    (falling) since the last opposite edge, so ringing near the threshold gives one edge.
    """
    time, value = checked_trace(time, value)
    if not band > 0:
        raise MeasureError("the hysteresis band must be positive")

    state = np.full(value.size, np.nan)
    state[value > level + band] = 1.0
    state[value < level - band] = 0.0
    known = np.nonzero(~np.isnan(state))[0]
    if known.size == 0:
        return np.array([]), np.array([])
    filled = state[known][np.searchsorted(known, np.arange(value.size), side="right") - 1]
    filled[: known[0]] = state[known[0]]
    change = np.nonzero(np.diff(filled) != 0)[0] + 1

    above = value > level
    cross = np.nonzero(above[:-1] != above[1:])[0]
    rising, falling = [], []
    for index in change:
        before = cross[cross < index]
        if before.size == 0:
            raise MeasureError(f"no level crossing before the edge at {time[index]:.4g} s")
        j = before[-1]
        v0, v1 = value[j] - level, value[j + 1] - level
        moment = time[j] + (time[j + 1] - time[j]) * v0 / (v0 - v1)
        (rising if filled[index] == 1 else falling).append(moment)
    return np.array(rising), np.array(falling)


# DELAYS

def paired_delays(inputs, outputs, period):
    """Delay of each output edge from the input edge of the same count.

    The chain starts at rest, so the n-th output edge comes from the n-th input edge. Every delay
    must be positive and all must lie within half a period of each other, else the edges don't pair.
    """
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if outputs.size == 0 or inputs.size < outputs.size:
        raise MeasureError(f"{outputs.size} output edges for {inputs.size} input edges")
    delays = outputs - inputs[: outputs.size]
    if np.any(delays <= 0):
        raise MeasureError("an output edge comes before its input edge")
    if np.ptp(delays) > period / 2:
        raise MeasureError(f"delays spread over {np.ptp(delays) * 1e12:.1f} ps, so edges don't pair")
    return delays


def settled(delays, first, last):
    """Mean delay over edges first..last (inclusive); fails on a range outside the record."""
    delays = np.asarray(delays, float)
    if first < 0 or last < first or last >= delays.size:
        raise MeasureError(f"edges {first}..{last} are not all in the record of {delays.size}")
    return float(np.mean(delays[first: last + 1]))


# CODE TABLE

def step_figures(table):
    """Steps of a 32-entry delay table, in seconds: mean, min, max, the 15 to 16 carry, and span."""
    table = np.asarray(table, float)
    if table.shape != (32,) or not np.all(np.isfinite(table)):
        raise MeasureError("the code table needs 32 finite delays")
    steps = np.diff(table)
    return {
        "step_mean": float((table[31] - table[0]) / 31),
        "step_min": float(np.min(steps)),
        "step_max": float(np.max(steps)),
        "step_carry": float(table[16] - table[15]),
        "span": float(table[31] - table[0]),
        "span_below": float(table[16] - table[0]),
        "span_above": float(table[31] - table[16]),
    }


def step_ratios(table):
    """Smallest and largest step of a 32-entry table as a fraction of its mean step."""
    figures = step_figures(table)
    if not figures["step_mean"] > 0:
        raise MeasureError("the mean step is not positive, so the steps have no ratio to it")
    steps = np.diff(np.asarray(table, float))
    return float(np.min(steps) / figures["step_mean"]), float(np.max(steps) / figures["step_mean"])


# COHERENT UPDATE

def update_excess(delays, old, new, half_step):
    """Distance of each delay outside [min(old, new) - half_step, max(old, new) + half_step], 0 inside."""
    delays = np.asarray(delays, float)
    if delays.size == 0:
        raise MeasureError("no edges around the update")
    if not half_step > 0:
        raise MeasureError("half a step must be positive")
    low, high = min(old, new) - half_step, max(old, new) + half_step
    return np.maximum(np.maximum(low - delays, delays - high), 0.0)


def update_check(delays, old, new, half_step):
    """Edges outside the window and the worst excess for one update.

    The last edge must also sit at the new code within half a step. An update that was never taken
    counts as one more violation, with its distance from the new code as the excess.
    """
    excess = update_excess(delays, old, new, half_step)
    violations = int(np.count_nonzero(excess > 0))
    worst = float(np.max(excess))
    missed = abs(float(np.asarray(delays, float)[-1]) - new) - half_step
    if missed > 0:
        violations += 1
        worst = max(worst, missed)
    return violations, worst
