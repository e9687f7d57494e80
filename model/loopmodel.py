from dataclasses import dataclass
import math

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float          # pump current, A
    r: float            # filter zero resistor, ohm
    c1: float           # filter integrating capacitor, F
    c2: float           # every other capacitance on VCTRL, F
    kvco: float         # local oscillator gain at lock, Hz/V
    n: int              # feedback division
    fref: float         # reference frequency, Hz
    delay: float = 0.0  # divider chain, tank edge to FB edge, s


def state_matrix(loop):
    """d/dt of (phase error in rad, C1 voltage, VCTRL), both voltages taken from the lock point.

    The pump gives icp * error / 2 pi on average, C1 charges through R, and the feedback phase
    advances at 2 pi kvco VCTRL / n, which the error loses.
    """
    return np.array([
        [0.0, 0.0, -2 * math.pi * loop.kvco / loop.n],
        [0.0, -1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1)],
        [loop.icp / (2 * math.pi * loop.c2), 1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2)],
    ])


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def error_response(loop, error0_s, vctrl0, step_s, steps):
    """Phase error at the detector, in seconds of the reference, from an initial error and VCTRL offset.

    error0_s is the feedback edge's lateness against the reference; vctrl0 is the control voltage's
    distance from the lock point, held on C1 and C2 alike, as after a preset.
    """
    period = 1 / loop.fref
    state = np.array([2 * math.pi * error0_s / period, vctrl0, vctrl0])
    stepper = expm(state_matrix(loop) * step_s)
    errors = np.empty(steps + 1)
    for index in range(steps + 1):
        errors[index] = state[0] * period / (2 * math.pi)
        state = stepper @ state
    return np.arange(steps + 1) * step_s, errors


# S-DOMAIN LOOP

BOLTZMANN = 1.380649e-23


def check(loop):
    values = {"icp": loop.icp, "r": loop.r, "c1": loop.c1, "c2": loop.c2, "kvco": loop.kvco, "n": loop.n,
              "fref": loop.fref}
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad or not (math.isfinite(loop.delay) and loop.delay >= 0):
        raise ValueError(f"loop parameters out of range: {', '.join(bad) or 'delay'}")


def filter_impedance(loop, freqs):
    """VCTRL over pump current: R in series with C1, all in parallel with C2."""
    s = 2j * math.pi * np.asarray(freqs, float)
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2))


def open_loop(loop, freqs):
    """Feedback phase over detector phase error: Icp/2pi, the filter, 2pi Kvco/s, 1/N and the delay."""
    check(loop)
    freqs = np.asarray(freqs, float)
    s = 2j * math.pi * freqs
    return loop.icp * filter_impedance(loop, freqs) * loop.kvco / s / loop.n * np.exp(-s * loop.delay)


def closed_loop(loop, freqs):
    """Oscillator phase over reference phase, divided by N (unity at DC)."""
    gain = open_loop(loop, freqs)
    return gain / (1 + gain)


def bandwidth(loop):
    """-3 dB frequency of the closed loop (Hz): the highest crossing of 1/sqrt(2), refined by bisection."""
    freqs = np.logspace(2, 10, 4001)
    magnitude = np.abs(closed_loop(loop, freqs))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == freqs.size - 1:
        raise ValueError("no -3 dB crossing between 100 Hz and 10 GHz")
    low, high = math.log(freqs[above[-1]]), math.log(freqs[above[-1] + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(closed_loop(loop, [math.exp(middle)])[0]) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def peaking_db(loop):
    """Largest gain of the closed loop above its DC value, dB (zero where it never rises)."""
    freqs = np.logspace(2, 10, 4001)
    magnitude = np.abs(closed_loop(loop, freqs))
    peak = int(np.argmax(magnitude))
    if 0 < peak < freqs.size - 1:
        fine = np.logspace(math.log10(freqs[peak - 1]), math.log10(freqs[peak + 1]), 401)
        magnitude = np.abs(closed_loop(loop, fine))
    return max(0.0, 20 * math.log10(float(magnitude.max())))


def crossover(loop):
    """Unity-gain frequency of the open loop (Hz) and the phase margin there (degrees)."""
    freqs = np.logspace(2, 10, 4001)
    gain = open_loop(loop, freqs)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 100 Hz and 10 GHz")
    low, high = math.log(freqs[below[0] - 1]), math.log(freqs[below[0]])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(open_loop(loop, [math.exp(middle)])[0]) >= 1:
            low = middle
        else:
            high = middle
    frequency = math.exp((low + high) / 2)
    return frequency, 180 + math.degrees(float(np.angle(open_loop(loop, [frequency])[0])))


# NOISE SHAPING

# Every source is turned into the timing jitter spectrum of the oscillator's edges (s^2/Hz, one-sided),
# which the divide-by-two passes unchanged to the 2 GHz outputs.

def reference_time(loop, freqs, psd):
    """Timing noise at the detector input (s^2/Hz), low-pass."""
    return np.abs(closed_loop(loop, freqs)) ** 2 * np.asarray(psd, float)


def reference_phase(loop, freqs, psd):
    """Phase noise of the reference itself (rad^2/Hz)."""
    return reference_time(loop, freqs, np.asarray(psd, float) / (2 * math.pi * loop.fref) ** 2)


def pump_current(loop, freqs, psd):
    """Current noise into VCTRL (A^2/Hz) averaged over the reference cycle, referred to the input."""
    return reference_time(loop, freqs, np.asarray(psd, float) / (loop.icp * loop.fref) ** 2)


def control_voltage(loop, freqs, psd):
    """Open-loop voltage noise on VCTRL (V^2/Hz), band-pass through Kvco/s and 1/(1+G)."""
    freqs = np.asarray(freqs, float)
    fvco = loop.n * loop.fref
    shaping = (loop.kvco / (2 * math.pi * freqs * fvco)) ** 2 / np.abs(1 + open_loop(loop, freqs)) ** 2
    return shaping * np.asarray(psd, float)


def oscillator_phase(loop, freqs, psd):
    """Free-running phase noise of the oscillator (rad^2/Hz), high-pass."""
    fvco = loop.n * loop.fref
    return np.asarray(psd, float) / (2 * math.pi * fvco) ** 2 / np.abs(1 + open_loop(loop, freqs)) ** 2


def integrate(freqs, psd, low, high):
    """Integral of a one-sided spectrum from low to high, trapezoidal in log frequency."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if freqs.shape != psd.shape or freqs.ndim != 1 or freqs.size < 2:
        raise ValueError("a spectrum needs equal arrays of two or more points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))) or np.any(psd < 0):
        raise ValueError("a spectrum value is not finite or is negative")
    if np.any(np.diff(freqs) <= 0) or freqs[0] > low or freqs[-1] < high:
        raise ValueError(f"the spectrum must rise in frequency and cover {low:g} to {high:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(psd, 1e-300))))
    values[np.interp(np.log(grid), np.log(freqs), psd) == 0] = 0.0
    return float(np.trapezoid(values * grid, np.log(grid)))


def resistor_noise(resistance, temp_c):
    """Thermal noise voltage of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


# FITTED PARAMETERS

def local_slopes(volts, freqs):
    """Central-difference slope (Hz/V) at every inner point of a sweep; ends get one-sided ones."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.shape != freqs.shape or volts.ndim != 1 or volts.size < 3:
        raise ValueError("a sweep needs three or more points of equal length")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("a sweep value is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the sweep's control voltages must rise")
    return np.gradient(freqs, volts)


def window_extremes(sweeps, low, high):
    """Smallest and largest local slope over every sweep, at points from low to high volts."""
    slopes = []
    for volts, freqs in sweeps:
        local = local_slopes(volts, freqs)
        inside = (np.asarray(volts) >= low - 1e-9) & (np.asarray(volts) <= high + 1e-9)
        slopes.extend(local[inside])
    if not slopes:
        raise ValueError(f"no swept point lies in the window {low:.3f} to {high:.3f} V")
    if min(slopes) <= 0:
        raise ValueError("the oscillator's frequency falls with VCTRL somewhere in the window")
    return float(min(slopes)), float(max(slopes))
