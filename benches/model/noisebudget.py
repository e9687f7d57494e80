import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE.parents[1] / "model")]

import loopmodel  # noqa: E402
from spicebench import MeasureError  # noqa: E402

BEFORE = 1.05e-9          # s, crossings before a kick that set the free-running line, as long as AFTER
AFTER = (0.9e-9, 1.9e-9)  # s, crossings after a kick that give its phase step


def zero_crossings(time, value):
    """Every zero crossing of value, with +1 for a rising and -1 for a falling one, in time order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("a waveform needs equal arrays of finite samples")
    above = value > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after), np.where(above[index + 1], 1, -1)


def kick_response(wave, centres, baselines, charge, spacing):
    """Phase step per unit charge (rad/C) at each kick, with the tank's voltages one period earlier.

    The first `baselines` slots carry no kick, and their largest apparent step is the floor of the
    measurement.
    """
    if charge <= 0 or baselines < 1 or len(centres) <= baselines:
        raise MeasureError("a kick run needs a charge, an empty slot and a kicked one")
    if AFTER[1] >= spacing:
        raise MeasureError("the kicks are closer than the measurement after each one")
    time = wave["time"]
    crossings, directions = zero_crossings(time, wave["v(outp)"] - wave["v(outn)"])
    steps, points = [], []
    for slot, centre in enumerate(centres):
        before = (crossings > centre - BEFORE) & (crossings < centre - 0.05e-9)
        after = (crossings > centre + AFTER[0]) & (crossings < centre + AFTER[1])
        if before.sum() < 6 or after.sum() < 4:
            raise MeasureError(f"too few tank crossings around the kick at {centre * 1e9:.3f} ns")
        # Each side gets its own line, and both are compared midway between the two windows, where a
        # slow drift of the frequency bends both lines by the same amount.
        half, start = np.polyfit(np.arange(before.sum()), crossings[before], 1)
        count = np.round((crossings[after] - start) / half)
        half_after, start_after = np.polyfit(count, crossings[after], 1)
        at = ((crossings[before].mean() + crossings[after].mean()) / 2 - start) / half
        late = float(start_after + half_after * at - (start + half * at))
        period = 2 * half
        steps.append(late)
        if slot < baselines:
            continue
        rising = crossings[before][directions[before] == 1]
        moment = centre - period
        points.append({
            "phase": 2 * math.pi * (((centre - rising[-1]) / period) % 1.0),
            "h": -2 * math.pi * late / period / charge,
            **{name: float(np.interp(moment, time, wave[f"v({name})"])) for name in ("outp", "outn", "ct")}})
    floor, peak = max(abs(step) for step in steps[:baselines]), max(abs(step) for step in steps[baselines:])
    if floor > 0.1 * peak:
        raise MeasureError(f"the kicks' phase steps (up to {peak * 1e12:.3f} ps) are not clear of the floor "
                           f"({floor * 1e12:.3f} ps)")
    return {"points": sorted(points, key=lambda point: point["phase"]), "floor": floor, "peak": peak}


def pulse_widths(rises, falls, after):
    """Width of every pulse that rises after a given time and falls again."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError(f"no complete pulse after {after * 1e9:.1f} ns")
    return np.array(widths)


def oscillator_phase_noise(response, spectra, coil_l, coil_r, f0, temp_c):
    """Free-running phase noise (rad^2/Hz, one-sided) at offsets up to 1 GHz.

    White noise counts through the rms of the sensitivity times each point's current noise at the
    carrier. Flicker counts through its mean, with every point's share taken in phase, which bounds
    it from above because the .noise spectra carry no sign.
    """
    points = response["points"]
    if len(points) != len(spectra) or not points:
        raise MeasureError("one noise spectrum is needed for each kick")
    freqs = spectra[0][0]
    if any(f.shape != freqs.shape or not np.allclose(f, freqs) for f, _ in spectra):
        raise MeasureError("the tank's noise spectra have different frequencies")
    if freqs[0] > 1e4 or freqs[-1] < f0:
        raise MeasureError("the tank's noise spectra must reach from 10 kHz to the carrier")
    coil = 4 * loopmodel.BOLTZMANN * (temp_c + 273.15) * coil_r / (coil_r ** 2 + (2 * math.pi * f0 * coil_l) ** 2)
    sensitivity = np.array([point["h"] for point in points])
    carrier = np.array([np.exp(np.interp(math.log(f0), np.log(freqs), np.log(psd))) for _, psd in spectra])
    white = float(np.mean(sensitivity ** 2 * (carrier + coil)))
    flicker = np.array([np.maximum(psd - level, 0.0) for (_, psd), level in zip(spectra, carrier)])
    upconverted = np.mean(np.abs(sensitivity)[:, None] * np.sqrt(flicker), axis=0) ** 2
    offsets = freqs <= 1e9
    return freqs[offsets], (white + upconverted[offsets]) / (2 * math.pi * freqs[offsets]) ** 2


def pulsed(psd, duty, white_from=1e8):
    """Mean current noise of a source that reaches its output for a fraction duty of each cycle.

    White noise is sampled in short pulses and keeps duty times its density; slower noise stays
    correlated over each pulse and keeps duty squared. The white level is the spectrum's floor above
    white_from.
    """
    freqs, psd = np.asarray(psd[0], float), np.asarray(psd[1], float)
    if not 0 < duty < 1:
        raise MeasureError(f"a duty of {duty} is not a fraction of the cycle")
    if not np.any(freqs >= white_from) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasureError("the spectrum has no finite white floor")
    white = float(psd[freqs >= white_from].min())
    return duty * white + duty ** 2 * np.maximum(psd - white, 0.0)


def sources(loop, oscillator, filter_noise, pump_noise, floor_dbc):
    """Timing jitter spectrum (s^2/Hz) of the oscillator's edges from each source."""
    reference_freqs = np.logspace(3, 9, 121)
    reference = np.full(reference_freqs.size, 2 * 10 ** (floor_dbc / 10))
    return {
        "oscillator": (oscillator[0], loopmodel.oscillator_phase(loop, *oscillator)),
        "filter": (filter_noise[0], loopmodel.control_voltage(loop, *filter_noise)),
        "pump": (pump_noise[0], loopmodel.pump_current(loop, *pump_noise)),
        "reference": (reference_freqs, loopmodel.reference_phase(loop, reference_freqs, reference)),
    }
