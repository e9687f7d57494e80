import math
import re

import numpy as np

from spicebench import MeasureError

FIGURES = ("lock_time_us", "lol_flags", "cycle_slips", "band_step_phase_rad", "band_steps",
           "tracking_steps", "vctrl_min_v", "vctrl_max_v", "quad_worst_codes")


def nearest_band(coarse, target):
    """Code whose frequency is nearest the target, from a few measured codes; frequency falls with code."""
    codes = np.array([code for code, _ in coarse], dtype=float)
    freqs = np.array([f for _, f in coarse], dtype=float)
    if codes.size < 2 or not np.all(np.isfinite(freqs)):
        raise MeasureError("too few or garbled band points")
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(freqs) >= 0):
        raise MeasureError("band frequency does not fall as the code rises")
    if not freqs[-1] <= target <= freqs[0]:
        raise MeasureError(f"no measured band reaches {target / 1e9:.3f} GHz "
                           f"({freqs[-1] / 1e9:.3f} to {freqs[0] / 1e9:.3f} GHz)")
    return int(round(float(np.interp(-target, -freqs, codes))))


def next_code(coarse, target):
    """A code to measure next when no pair of measured codes brackets the target, else None."""
    ordered = sorted(coarse)
    freqs = [f for _, f in ordered]
    if any(later >= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasureError("band frequency does not fall as the code rises")
    if freqs[-1] <= target <= freqs[0]:
        return None
    (low_code, low_f), (high_code, high_f) = ordered[0], ordered[-1]
    per_code = (low_f - high_f) / (high_code - low_code)
    if target > low_f:
        code = low_code - int(math.ceil((target - low_f) / per_code))
    else:
        code = high_code + int(math.ceil((high_f - target) / per_code))
    code = min(31, max(0, code))
    if code in dict(ordered):
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return code


def band_curve(points, grid):
    """Polynomial through one band's points (a quadratic for three), continued by its tangents beyond them."""
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if volts.size < 3 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("the band needs three points whose frequency rises with VCTRL")
    fit = np.poly1d(np.polyfit(volts, freqs, min(3, volts.size - 1)))
    slope = fit.deriv()
    low, high = volts[0], volts[-1]
    curve = np.where(grid < low, fit(low) + slope(low) * (grid - low),
                     np.where(grid > high, fit(high) + slope(high) * (grid - high), fit(grid)))
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("the fitted band does not rise with VCTRL everywhere")
    return fit, curve


def band_tables(blocks, bands, first, step, count):
    """Every band at every grid voltage, per temperature: the measured band's curve, its neighbours'
    measured offsets, and the mean step beyond them."""
    grid = first + step * np.arange(count)
    code = blocks["code"]
    tables = {}
    for temperature, measured in blocks["temperatures"].items():
        points = measured["points"]
        fit, curve = band_curve([(v, f) for c, v, f in points if c == code], grid)
        offsets = {0: 0.0}
        for neighbour in (-1, 1):
            found = [f - fit(v) for c, v, f in points if c == code + neighbour]
            if found:
                offsets[neighbour] = float(np.mean(found))
        steps = [-offset / neighbour for neighbour, offset in offsets.items() if neighbour]
        if not steps or min(steps) <= 0:
            raise MeasureError(f"no band step at {temperature:g} C, or one of the wrong sign")
        mean_step = float(np.mean(steps))
        table = np.zeros((bands, count))
        for band in range(bands):
            shift = band - code
            table[band] = curve + offsets.get(shift, -shift * mean_step)
        tables[temperature] = table
    return tables


LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")


def ramp_figures(text):
    """Figures that ramp_tb.sv prints, all of them, after its closing line."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    if found.get("ramp_done") != 1:
        raise MeasureError("the ramp run did not finish")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError("ramp run printed no " + ", ".join(missing))
    if any(not math.isfinite(found[name]) for name in FIGURES):
        raise MeasureError("a ramp figure is not a number")
    return {name: found[name] for name in FIGURES}
