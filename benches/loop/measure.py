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


# TEN-CYCLE RUN

def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def nearest_edges(edges, moments, limit):
    """For each moment the nearest edge, which must lie within limit of it."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise MeasureError("no edges")
    found = []
    for moment in moments:
        edge = edges[np.abs(edges - moment).argmin()]
        if abs(edge - moment) > limit:
            raise MeasureError(f"no edge within {limit:.3g} s of {moment:.4g} s")
        found.append(float(edge))
    return np.array(found)


def next_edges(edges, after, count, periods=3):
    """Edges predicted after a moment from the mean of the last periods before it (fewer where the edges
    before it hold fewer)."""
    earlier = np.asarray(edges, float)
    earlier = earlier[earlier <= after]
    if earlier.size < 2:
        raise MeasureError(f"fewer than two edges before {after:.4g} s")
    periods = min(periods, earlier.size - 1)
    period = (earlier[-1] - earlier[-1 - periods]) / periods
    first = int(np.floor((after - earlier[-1]) / period)) + 1
    return earlier[-1] + period * np.arange(first, first + count)


def filter_charge(c1, c2, run, baseline):
    """Charge into the filter net of a baseline run: C1 dV1 + C2 dV2, each dV as (start, end) means."""
    (v1_start, v1_end), (v2_start, v2_end) = run
    (b1_start, b1_end), (b2_start, b2_end) = baseline
    return c1 * ((v1_end - v1_start) - (b1_end - b1_start)) + c2 * ((v2_end - v2_start) - (b2_end - b2_start))


def charge_ratio(charge, current, errors):
    """Charge over what the pump owes for the summed errors (feedback late positive, so a late edge
    asks for positive charge). At 1 the charge matches, below 0 its sign is wrong."""
    owed = current * float(np.sum(errors))
    if not np.isfinite(charge) or owed == 0 or not np.isfinite(owed):
        raise MeasureError("no summed error to compare the charge with")
    return charge / owed


def trajectory_gap(run, model, scale):
    """Largest |run - model| over the common samples, relative to scale, in percent."""
    run, model = np.asarray(run, float), np.asarray(model, float)
    if run.shape != model.shape or run.size < 2 or not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise MeasureError("the run and the model need equal, finite trajectories")
    if not scale > 0:
        raise MeasureError("the scale must be positive")
    return float(np.max(np.abs(run - model)) / scale * 100)
