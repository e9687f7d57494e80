import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spicebench import MeasureError  # noqa: E402


# FREQUENCY OF ONE POINT

def rising_crossings(time, value):
    """Times at which value rises through zero, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    index = np.nonzero((value[:-1] <= 0) & (value[1:] > 0))[0]
    before, after = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def oscillation(time, differential, start, cycles_min=6):
    """Frequency and peak amplitude of a differential tank voltage over whole periods after start."""
    time, differential = np.asarray(time, float), np.asarray(differential, float)
    late = time >= start
    edges = rising_crossings(time[late], differential[late])
    if edges.size < cycles_min + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {start:.3g} s")
    whole = (time >= edges[0]) & (time <= edges[-1])
    swing = differential[whole]
    amplitude = (swing.max() - swing.min()) / 2
    if amplitude <= 0:
        raise MeasureError("the tank does not swing")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return {"f": float(frequency), "amplitude": float(amplitude)}


# BANK TABLE

def check_table(table):
    """A bank table maps every code 0 to 31 to its (low end, high end) frequencies, both positive."""
    if not isinstance(table, dict) or sorted(table) != list(range(32)):
        raise MeasureError("the bank table must hold exactly the codes 0 to 31")
    for code, ends in table.items():
        if len(ends) < 2 or not all(np.isfinite(value) and value > 0 for value in ends):
            raise MeasureError(f"band {code} has no usable frequencies: {ends}")
        if ends[-1] <= ends[0]:
            raise MeasureError(f"band {code} does not rise with the control voltage ({ends[0]:.6g} to {ends[-1]:.6g})")


def coverage(table):
    """Lowest and highest frequency over every band, and the smallest overlap of adjacent bands.

    A higher code adds capacitance, so band k+1 lies below band k. Their overlap is the top of
    band k+1 less the bottom of band k, and a negative overlap is a gap.
    """
    check_table(table)
    low = min(ends[0] for ends in table.values())
    high = max(ends[-1] for ends in table.values())
    overlaps = {code: table[code + 1][-1] - table[code][0] for code in range(31)}
    worst = min(overlaps, key=overlaps.get)
    return {"f_min": low, "f_max": high, "overlap_min": overlaps[worst], "overlap_code": worst}


def steps(middle):
    """Frequency steps between adjacent codes at one control voltage: step[k] = f(k) - f(k + 1)."""
    codes = sorted(middle)
    if codes != list(range(32)):
        raise MeasureError("the step table must hold exactly the codes 0 to 31")
    return {code: middle[code] - middle[code + 1] for code in range(31)}


def tuning_in_steps(table, middle):
    """Smallest ratio, over codes 0 to 30, of a band's tuning range to its step to the next code."""
    check_table(table)
    step = steps(middle)
    bad = [code for code, value in step.items() if value <= 0]
    if bad:
        raise MeasureError(f"the bank is not monotonic at codes {bad}")
    ratios = {code: (table[code][-1] - table[code][0]) / step[code] for code in step}
    worst = min(ratios, key=ratios.get)
    return ratios[worst], worst


def nearest_band(middle, target):
    """The code whose frequency at the middle control voltage lies nearest the target."""
    if not middle:
        raise MeasureError("no bands to choose from")
    return min(middle, key=lambda code: abs(middle[code] - target))


# TUNING SLOPE

def slopes(volts, freqs):
    """Local slope between adjacent points of a sweep."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.size < 2 or volts.shape != freqs.shape or np.any(np.diff(volts) <= 0):
        raise MeasureError("a sweep needs two or more points in rising control voltage")
    return np.diff(freqs) / np.diff(volts)


def slope_at(volts, freqs, point):
    """Central difference across the two sweep points either side of point."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    below, above = volts[volts < point - 1e-6], volts[volts > point + 1e-6]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"the sweep does not straddle {point:.3f} V")
    low, high = below.max(), above.min()
    return float((np.interp(high, volts, freqs) - np.interp(low, volts, freqs)) / (high - low))


# KICK OF A BAND STEP

def well_charge(time, current, before, after, period):
    """Charge into the well node between the mean over the last period before a step and the last
    period of the run, with current into the well positive."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("the well current needs a rising time axis")
    if not (time[0] <= before - period and before < after - period and after <= time[-1]):
        raise MeasureError("the averaging windows lie outside the run")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

    def mean_over(stop):
        grid = np.linspace(stop - period, stop, 201)
        return float(np.mean(np.interp(grid, time, charge)))

    return mean_over(after) - mean_over(before)
