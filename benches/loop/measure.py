import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spicebench import MeasureError, read_table  # noqa: E402,F401


# EDGES

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (direction +1) or falling (-1), by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def edges_in(edges, start, stop):
    """The edges in [start, stop)."""
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges < stop)]


def cycles_per_period(oscillator_edges, divided_edges):
    """Oscillator edges counted in each period between consecutive divided edges."""
    divided = np.asarray(divided_edges, float)
    if divided.size < 2:
        raise MeasureError("fewer than two divided edges, so there is no period to count")
    return [int(edges_in(oscillator_edges, start, stop).size) for start, stop in zip(divided[:-1], divided[1:])]


def latest_before(edges, moment):
    """The last edge at or before moment."""
    earlier = np.asarray(edges, float)
    earlier = earlier[earlier <= moment]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def chain_delay(chain, moment):
    """Delay through a chain of stages, found by stepping back from an output edge at moment.

    chain lists each stage's edges from the output back to the input; each stage's edge is taken as the
    latest edge of the stage before it, so every stage delay must be under its input's half period.
    """
    if len(chain) < 2:
        raise MeasureError("a chain needs an output and an input")
    start = latest_before(chain[0], moment)
    here = start
    for edges in chain[1:]:
        here = latest_before(edges, here)
    return start - here


# PHASE ERROR AND SETTLING

def phase_errors(reference_edges, feedback_edges, period):
    """For each reference edge with a feedback edge within half a period, (reference time, feedback - reference)."""
    reference = np.asarray(reference_edges, float)
    feedback = np.asarray(feedback_edges, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    nearest = feedback[np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)]
    error = nearest - reference
    kept = np.abs(error) < period / 2
    return reference[kept], error[kept]


def settling(times, errors, band, hold):
    """Whether the error has settled, and when.

    Settled means that the error stays within band of its final value for the last hold seconds. The
    settling time is the last instant at which the error lay outside that band.
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.size < 3 or times.shape != errors.shape:
        raise MeasureError("too few error samples")
    if times[-1] - times[0] <= hold:
        raise MeasureError("the run is shorter than the hold time")
    final = float(np.median(errors[times >= times[-1] - hold]))
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    settled_at = float(times[0]) if outside.size == 0 else float(times[min(outside[-1] + 1, times.size - 1)])
    return settled_at <= times[-1] - hold, settled_at - float(times[0]), final


def agreement_pct(simulated, modelled):
    """Largest relative difference, in percent, over pairs of (simulated, modelled) figures."""
    worst = 0.0
    for sim, model in zip(simulated, modelled):
        if not (np.isfinite(sim) and np.isfinite(model)) or sim == 0:
            raise MeasureError(f"can't compare {sim} with {model}")
        worst = max(worst, abs(model - sim) / abs(sim) * 100)
    return worst


def net_charge(capacitances, voltage_changes):
    """Charge delivered to a network of grounded capacitors, from each one's voltage change."""
    if len(capacitances) != len(voltage_changes) or not capacitances:
        raise MeasureError("one voltage change is needed for each capacitor")
    return float(sum(c * dv for c, dv in zip(capacitances, voltage_changes)))
