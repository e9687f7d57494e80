import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked of it."""


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency, over a window of whole periods.

    The line through the window's end points is taken off first, so a slow drift that has not settled
    does not leak into the tone. The window should therefore start and end away from an edge.
    """
    time, value = _series(time, value)
    if frequency <= 0 or stop <= start:
        raise MeasureError("the window and the frequency must be positive")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.linspace(start, stop, int(round(periods)) * 1000 + 1)
    sampled = np.interp(grid, time, value)
    sampled = sampled - (sampled[0] + (sampled[-1] - sampled[0]) * (grid - start) / (stop - start))
    phasor = np.trapezoid(sampled * np.exp(-2j * math.pi * frequency * grid), grid) * 2 / (stop - start)
    return float(abs(phasor))


def spur_dbc(amplitude, kvco, fref, divide):
    """Each sideband of narrowband FM, referred to the output after dividing the oscillator by divide.

    A ripple of peak amplitude A at fref moves the oscillator by Kvco A, so the peak phase
    deviation at the oscillator is Kvco A / fref and at the divided output beta = Kvco A / (fref divide).
    For beta much less than 1 each sideband lies 20 log10(beta / 2) below the carrier.
    """
    if amplitude < 0 or kvco <= 0 or fref <= 0 or divide < 1:
        raise MeasureError("amplitude, gain, frequency and division must be positive")
    beta = kvco * amplitude / (fref * divide)
    if beta == 0:
        raise MeasureError("no ripple at the reference frequency")
    if beta > 0.2:
        raise MeasureError(f"modulation index {beta:.3f} is too large for the narrowband formula")
    return 20 * math.log10(beta / 2)


def zero_charge_offset(offsets, charges):
    """FB delay at which the net charge per cycle is zero, from two runs either side of it."""
    if len(offsets) != 2 or len(charges) != 2:
        raise MeasureError("two offsets and two charges are needed")
    (t1, t2), (q1, q2) = offsets, charges
    if t2 == t1:
        raise MeasureError("the two offsets are equal")
    slope = (q2 - q1) / (t2 - t1)
    if slope <= 0:
        raise MeasureError(f"the net charge falls as FB lags further ({slope * 1e3:.3g} fC/ps), so the pump's sign is wrong")
    return t1 - q1 / slope


def time_disturbance(time, disturbed, undisturbed, start, kvco, f_oscillator):
    """Largest timing error of the oscillator after start from a control-voltage disturbance, in seconds.

    The oscillator's time error grows as Kvco / f times the integral of the disturbance.
    """
    time, disturbed = _series(time, disturbed)
    _, undisturbed = _series(time, undisturbed)
    if kvco <= 0 or f_oscillator <= 0:
        raise MeasureError("gain and frequency must be positive")
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError("no samples after the strobe")
    difference = (disturbed - undisturbed)[late]
    steps = np.diff(time[late]) * (difference[1:] + difference[:-1]) / 2
    accumulated = np.concatenate([[0.0], np.cumsum(steps)])
    return float(kvco / f_oscillator * np.max(np.abs(accumulated)))


def failed_decisions(time, strobe, outputs, expected, vdd, lead=1e-9):
    """Decisions that do not match the expected sign, each read just before the next strobe edge.

    outputs maps a comparator's name to its output waveform; expected holds +1 or -1 for each
    strobe in order. A missing strobe or an output that sits between the rails counts as a failure
    only if it is read; a short or garbled record is an error.
    """
    time, strobe = _series(time, strobe)
    if not outputs:
        raise MeasureError("no comparator outputs")
    if any(sign not in (1, -1) for sign in expected):
        raise MeasureError("every expected decision must be +1 or -1")
    high = strobe > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    edges = time[rising]
    if edges.size < len(expected) + 1:
        raise MeasureError(f"{edges.size} strobe edges for {len(expected)} decisions and a closing edge")
    failures = {}
    for name, output in outputs.items():
        _, output = _series(time, output)
        count = 0
        for index, sign in enumerate(expected):
            level = float(np.interp(edges[index + 1] - lead, time, output))
            decided = 1 if level > 0.8 * vdd else (-1 if level < 0.2 * vdd else 0)
            count += decided != sign
        failures[name] = count
    return failures
