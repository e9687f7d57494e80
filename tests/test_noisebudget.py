import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches"), str(ROOT / "model")]
import noisebudget  # noqa: E402
from spicebench import MeasureError  # noqa: E402

F0 = 4e9
CHARGE = 20e-15
SPACING = 2e-9


def kicked_tank(centres, sensitivity, drift=0.0, baselines=1):
    """A 4 GHz tank whose phase steps by sensitivity(phase) * CHARGE at each kick after the baselines,
    with its frequency drifting by drift (relative) per ns."""
    time = np.arange(0, centres[-1] + SPACING, 1e-12)
    phase = 2 * math.pi * F0 * (time + 0.5 * drift * time ** 2 / 1e-9)
    for slot, centre in enumerate(centres):
        if slot >= baselines:
            kick_phase = (np.interp(centre, time, phase) % (2 * math.pi))
            phase = phase + np.where(time > centre, sensitivity(kick_phase) * CHARGE, 0.0)
    amplitude = 0.4
    return {"time": time, "v(outp)": 0.9 + amplitude * np.sin(phase), "v(outn)": 0.9 - amplitude * np.sin(phase),
            "v(ct)": np.full(time.size, 1.2)}


class KickResponse(unittest.TestCase):
    centres = [4e-9 + slot * SPACING + slot * 0.25e-9 / 8 for slot in range(9)]

    def sensitivity(self, phase):
        return -3e10 * math.sin(phase) + 1e10

    def test_recovers_a_known_sensitivity(self):
        wave = kicked_tank(self.centres, self.sensitivity, drift=1.5e-5)
        response = noisebudget.kick_response(wave, self.centres, 1, CHARGE, SPACING)
        self.assertEqual(len(response["points"]), 8)
        for point in response["points"]:
            self.assertAlmostEqual(point["h"] / 3e10, self.sensitivity(point["phase"]) / 3e10, delta=0.02)
        phases = [point["phase"] for point in response["points"]]
        self.assertEqual(phases, sorted(phases))
        self.assertLess(response["floor"], 0.01 * response["peak"])

    def test_sign_of_a_delay(self):
        wave = kicked_tank(self.centres, lambda phase: -2e10)
        response = noisebudget.kick_response(wave, self.centres, 1, CHARGE, SPACING)
        late = 2e10 * CHARGE / (2 * math.pi * F0)
        self.assertAlmostEqual(response["peak"] / late, 1, delta=0.02)
        self.assertTrue(all(point["h"] < 0 for point in response["points"]))

    def test_bias_points_come_from_the_wave(self):
        wave = kicked_tank(self.centres, self.sensitivity)
        point = noisebudget.kick_response(wave, self.centres, 1, CHARGE, SPACING)["points"][0]
        self.assertAlmostEqual(point["outp"] + point["outn"], 1.8, delta=1e-6)
        self.assertAlmostEqual(point["ct"], 1.2)

    def test_a_step_in_the_baseline_fails(self):
        wave = kicked_tank(self.centres, self.sensitivity, baselines=0)
        with self.assertRaises(MeasureError):
            noisebudget.kick_response(wave, self.centres, 1, CHARGE, SPACING)

    def test_a_stopped_tank_fails(self):
        wave = kicked_tank(self.centres, self.sensitivity)
        wave["v(outp)"] = wave["v(outn)"] + 0.1
        with self.assertRaises(MeasureError):
            noisebudget.kick_response(wave, self.centres, 1, CHARGE, SPACING)


class PulseWidths(unittest.TestCase):
    def test_widths(self):
        widths = noisebudget.pulse_widths([1e-9, 9e-9, 17e-9], [1.2e-9, 9.25e-9], 0.5e-9)
        self.assertTrue(np.allclose(widths, [0.2e-9, 0.25e-9]))

    def test_no_pulse_fails(self):
        with self.assertRaises(MeasureError):
            noisebudget.pulse_widths([1e-9], [0.5e-9], 0.0)


class OscillatorPhaseNoise(unittest.TestCase):
    freqs = np.logspace(3, 10, 36)

    def response(self, values):
        return {"points": [{"h": value} for value in values]}

    def test_white_noise_through_the_rms_sensitivity(self):
        values = [2e10, -2e10, 1e10, -1e10]
        spectra = [(self.freqs, np.full(self.freqs.size, 1e-23))] * 4
        freqs, psd = noisebudget.oscillator_phase_noise(self.response(values), spectra, 1e-9, 1e-9, F0, 27)
        expected = np.mean(np.square(values)) * 1e-23 / (2 * math.pi * freqs) ** 2
        self.assertTrue(np.allclose(psd, expected, rtol=1e-3))
        self.assertLessEqual(freqs[-1], 1e9)

    def test_coil_loss_adds(self):
        spectra = [(self.freqs, np.full(self.freqs.size, 1e-30))]
        _, psd = noisebudget.oscillator_phase_noise(self.response([1e10]), spectra, 1e-9, 2.5, F0, 27)
        coil = 4 * 1.380649e-23 * 300.15 * 2.5 / (2.5 ** 2 + (2 * math.pi * F0 * 1e-9) ** 2)
        self.assertAlmostEqual(psd[0] * (2 * math.pi * 1e3) ** 2 / (1e20 * coil), 1, delta=1e-3)

    def test_flicker_through_the_mean_sensitivity(self):
        flicker = 1e-23 * (1e6 / self.freqs)
        spectra = [(self.freqs, 1e-24 + flicker)] * 2
        _, low_mean = noisebudget.oscillator_phase_noise(self.response([1e10, 1e10]), spectra, 1e-9, 1e-9, F0, 27)
        _, high_mean = noisebudget.oscillator_phase_noise(self.response([1e10, 3e10]), spectra, 1e-9, 1e-9, F0, 27)
        self.assertAlmostEqual(self.freqs[5], 1e4)
        self.assertAlmostEqual(low_mean[5] * (2 * math.pi * 1e4) ** 2 / (1e20 * (1e-24 + 1e-21)), 1, delta=0.01)
        self.assertGreater(high_mean[5], 3.9 * low_mean[5])

    def test_mismatched_input_fails(self):
        with self.assertRaises(MeasureError):
            noisebudget.oscillator_phase_noise(self.response([1e10, 1e10]), [(self.freqs, self.freqs)], 1e-9, 1, F0, 27)
        with self.assertRaises(MeasureError):
            noisebudget.oscillator_phase_noise(self.response([1e10]), [(self.freqs[:20], self.freqs[:20])], 1e-9, 1,
                                               F0, 27)


class Pulsed(unittest.TestCase):
    freqs = np.logspace(3, 9, 61)

    def test_white_keeps_the_duty_and_slow_noise_its_square(self):
        psd = 1e-22 + 1e-20 * (1e3 / self.freqs)
        result = noisebudget.pulsed((self.freqs, psd), 0.02)
        self.assertAlmostEqual(result[-1] / (0.02 * psd[-1]), 1, delta=1e-6)
        self.assertAlmostEqual(result[0] / (0.02 * psd[-1] + 0.02 ** 2 * (psd[0] - psd[-1])), 1, delta=1e-6)

    def test_bad_duty_or_spectrum_fails(self):
        for duty in (0.0, 1.5):
            with self.assertRaises(MeasureError):
                noisebudget.pulsed((self.freqs, np.ones(61)), duty)
        with self.assertRaises(MeasureError):
            noisebudget.pulsed((self.freqs[:30], np.ones(30)), 0.1)
        with self.assertRaises(MeasureError):
            noisebudget.pulsed((self.freqs, np.full(61, np.nan)), 0.1)


if __name__ == "__main__":
    unittest.main()
