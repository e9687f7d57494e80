import numpy as np

from spicebench import MeasureError, read_table  # noqa: F401

POINTS_PER_PERIOD = 1000
MIN_PERIODS = 4


# PHASE OF THE FUNDAMENTALS

def fundamental(time, value, frequency, start, periods):
    """Complex amplitude of the fundamental over whole periods from start, from a uniform resampling."""
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"not a whole number of periods: {periods}")
    period = 1 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    count = int(periods) * POINTS_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, value)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    swing = samples.max() - samples.min()
    amplitude = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    # a clock swinging rail to rail has a fundamental of 2/pi of its swing
    if swing <= 0 or abs(amplitude) < 0.3 * swing:
        raise MeasureError("no clock at the expected frequency in the window")
    return amplitude


def quadrature_error_deg(time, clock_i, clock_q, frequency, start, periods):
    """Lag of Q's fundamental behind I's, less 90 degrees, wrapped to within half a turn."""
    phase_i = np.angle(fundamental(time, clock_i, frequency, start, periods), deg=True)
    phase_q = np.angle(fundamental(time, clock_q, frequency, start, periods), deg=True)
    return float((phase_i - phase_q - 90 + 180) % 360 - 180)


def delay_change(time, value, frequency, before, after):
    """How much later a clock's fundamental sits in the window after than in the window before, each
    given as (start, periods), wrapped to within half a period."""
    phases = [np.angle(fundamental(time, value, frequency, start, periods)) for start, periods in (before, after)]
    turns = (phases[0] - phases[1]) / (2 * np.pi)
    return float((turns + 0.5) % 1 - 0.5) / frequency


def whole_periods(start, stop, frequency):
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasureError(f"fewer than {MIN_PERIODS} whole periods between {start:.4g} and {stop:.4g} s")
    return periods


def edge_rate(time, value, vdd):
    """Mean magnitude of dV/dt at the mid-supply crossings of a clock."""
    moments = toggles(time, value, vdd)
    if len(moments) < 2:
        raise MeasureError("fewer than two edges for the edge rate")
    slope = np.gradient(value, time)
    return float(np.mean([abs(np.interp(moment, time, slope)) for moment in moments]))


# CODES ON THE PINS

def level(value, moment, time, vdd):
    """Logic level of a pin at a moment; a pin between the rails is an error."""
    volts = float(np.interp(moment, time, value))
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise MeasureError(f"pin at {volts:.3f} V at {moment:.4g} s, between the rails")


def toggles(time, value, vdd):
    """Times at which a toggle pin crosses mid-supply, either way."""
    above = value > vdd / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    moments = []
    for k in index:
        fraction = (vdd / 2 - value[k]) / (value[k + 1] - value[k])
        moments.append(float(time[k] + fraction * (time[k + 1] - time[k])))
    return moments


def code_at(time, bits, moment, vdd):
    """Five-bit code from the pins S4..S0 (given in that order) at a moment."""
    if len(bits) != 5:
        raise MeasureError("five code pins are needed")
    code = 0
    for value in bits:
        code = 2 * code + level(value, moment, time, vdd)
    return code


def code_windows(time, bits, load, vdd, capture, stop):
    """(code, start, stop) for each QLOAD toggle: the code on the pins at the toggle, from the toggle
    plus the capture time to the next toggle."""
    moments = toggles(time, load, vdd)
    if not moments:
        raise MeasureError("QLOAD never toggles")
    windows = []
    for index, moment in enumerate(moments):
        end = moments[index + 1] if index + 1 < len(moments) else stop
        windows.append((code_at(time, bits, moment, vdd), moment + capture, end))
    return windows


def longest_window(windows, code):
    """The longest hold of a code; an upward reversal holds the upper code again for one cycle at the end."""
    found = [window for window in windows if window[0] == code]
    if not found:
        raise MeasureError(f"code {code} was never loaded")
    return max(found, key=lambda window: window[2] - window[1])


def final_pair(windows):
    """The settled code and the code loaded before it. A reversal and a code held without a run both
    end on these two, so a search that never moved has no pair."""
    if len(windows) < 2:
        raise MeasureError("the search settled on its first code, so it has no pair")
    held, before = windows[-1][0], windows[-2][0]
    if abs(held - before) != 1:
        raise MeasureError(f"the last two codes loaded, {before} and {held}, are not adjacent")
    return [held, before]


def worst(errors):
    """The error of largest magnitude among (code, error) pairs, and its code."""
    if not errors:
        raise MeasureError("no error to judge")
    return max(errors, key=lambda item: abs(item[1]))


def null_code(pair):
    """Fractional code of the null and the step in degrees, from the errors of two adjacent codes."""
    (high, error_high), (low, error_low) = sorted(pair, reverse=True)
    if high != low + 1 or error_high <= error_low:
        raise MeasureError(f"codes {low} and {high} do not bracket a rising step: "
                           f"{error_low:.3f}, {error_high:.3f} deg")
    step = error_high - error_low
    return low - error_low / step, step


# COMPARATOR

def decisions(time, strobe, sign, vdd):
    """(strobe, toggle) for each rising strobe edge after which the comparator's output toggles
    before the next rising edge."""
    rising = [moment for moment in toggles(time, strobe, vdd) if np.interp(moment + 1e-12, time, strobe) > vdd / 2]
    changes = toggles(time, sign, vdd)
    found = []
    for index, moment in enumerate(rising):
        end = rising[index + 1] if index + 1 < len(rising) else time[-1]
        after = [change for change in changes if moment < change <= end]
        if after:
            found.append((moment, after[0]))
    if not found:
        raise MeasureError("the comparator's output never toggles after a strobe")
    return found


def comparator_timing(time, strobe, sign, vdd, first_edge, period):
    """Longest delay from a rising strobe to the toggle of the comparator's output, and how many
    toggles came after the clock edge that samples them, the first edge after the strobe."""
    found = decisions(time, strobe, sign, vdd)
    late = 0
    for moment, toggle in found:
        sample = first_edge + np.ceil((moment - first_edge) / period) * period
        late += int(toggle > sample)
    return max(toggle - moment for moment, toggle in found), late


# DETECTOR

def detector_at_strobe(time, positive, negative, strobe, vdd, start, stop, span):
    """Mean difference, mean common mode and peak-to-peak difference over the span before the last
    rising strobe edge of a window, which is what the comparator decides on."""
    rising = [moment for moment in toggles(time, strobe, vdd)
              if start + span <= moment <= stop and np.interp(moment + 1e-12, time, strobe) > vdd / 2]
    if not rising:
        raise MeasureError(f"no strobe between {(start + span) * 1e9:.1f} and {stop * 1e9:.1f} ns")
    mask = (time >= rising[-1] - span) & (time <= rising[-1])
    if mask.sum() < 3:
        raise MeasureError("too few samples before the strobe")
    width = time[mask][-1] - time[mask][0]
    difference = positive[mask] - negative[mask]
    common = (positive[mask] + negative[mask]) / 2
    return (float(np.trapezoid(difference, time[mask]) / width), float(np.trapezoid(common, time[mask]) / width),
            float(difference.max() - difference.min()))


def detector_error_deg(asymmetry, ripple, slope, period):
    """Skew in degrees that the difference at the null plus half the ripple stands for, at the slope
    measured between the pair's codes (volts, volts, volts a second, seconds)."""
    values = np.array([asymmetry, ripple, slope, period], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a detector figure is not finite")
    if slope <= 0:
        raise MeasureError(f"the detector's slope is {slope * 1e-9:.3f} mV/ps, not positive")
    if ripple < 0 or period <= 0:
        raise MeasureError("a negative ripple or period")
    return float((abs(asymmetry) + ripple / 2) / slope / period * 360)


def null_offset(skew_a, level_a, skew_b, level_b):
    """Detector difference at zero skew and its slope, from two points on either side or one side."""
    if skew_a == skew_b:
        raise MeasureError("two different skews are needed")
    slope = (level_b - level_a) / (skew_b - skew_a)
    return level_a - slope * skew_a, slope
