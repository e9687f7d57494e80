import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "spur"))
import spur_measure  # noqa: E402
from spur_measure import MeasureError  # noqa: E402

FREF = 125e6


class Tone(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 40e-9, 8001)

    def test_known_ripple(self):
        value = 0.8 + 1e-3 * np.sin(2 * math.pi * FREF * self.time + 0.4) + 3e-3 * np.sin(2 * math.pi * 2 * FREF * self.time)
        self.assertAlmostEqual(spur_measure.tone_amplitude(self.time, value, FREF, 4e-9, 36e-9), 1e-3, delta=2e-6)
        self.assertAlmostEqual(spur_measure.tone_amplitude(self.time, value, 2 * FREF, 4e-9, 36e-9), 3e-3, delta=6e-6)

    def test_drift_is_taken_off(self):
        value = 0.8 + 1e-3 * np.sin(2 * math.pi * FREF * self.time) - 5e-3 * self.time / 40e-9
        self.assertAlmostEqual(spur_measure.tone_amplitude(self.time, value, FREF, 4e-9, 20e-9), 1e-3, delta=2e-6)

    def test_pulse_train_harmonic(self):
        # 150 uA for 200 ps into 2.5 pF every 8 ns: a sawtooth-like ripple with a known first harmonic
        charge = 150e-6 * 200e-12
        phase = ((self.time - 4e-9) % 8e-9) / 8e-9
        value = charge / 2.5e-12 * (0.5 - phase)
        expected = charge / 2.5e-12 / math.pi
        self.assertAlmostEqual(spur_measure.tone_amplitude(self.time, value, FREF, 0, 32e-9), expected, delta=0.02 * expected)

    def test_window_must_hold_whole_periods(self):
        value = np.sin(2 * math.pi * FREF * self.time)
        with self.assertRaises(MeasureError):
            spur_measure.tone_amplitude(self.time, value, FREF, 0, 20e-9)
        with self.assertRaises(MeasureError):
            spur_measure.tone_amplitude(self.time, value, FREF, 16e-9, 48e-9)

    def test_garbled_input_fails(self):
        value = np.sin(2 * math.pi * FREF * self.time)
        value[100] = float("nan")
        with self.assertRaises(MeasureError):
            spur_measure.tone_amplitude(self.time, value, FREF, 0, 32e-9)
        with self.assertRaises(MeasureError):
            spur_measure.tone_amplitude(self.time[::-1], value, FREF, 0, 32e-9)
        with self.assertRaises(MeasureError):
            spur_measure.tone_amplitude(self.time, value[:-1], FREF, 0, 32e-9)


class Spur(unittest.TestCase):
    def test_known_ripple_gives_known_dbc(self):
        # 1 mV at 125 MHz through 250 MHz/V: beta 2e-3 at 4 GHz, 1e-3 at 2 GHz, sideband 5e-4
        self.assertAlmostEqual(spur_measure.spur_dbc(1e-3, 250e6, FREF, 2), 20 * math.log10(5e-4), places=6)
        self.assertAlmostEqual(spur_measure.spur_dbc(1e-3, 250e6, FREF, 2), -66.02, places=2)

    def test_factor_of_two_is_six_db(self):
        base = spur_measure.spur_dbc(1e-3, 250e6, FREF, 2)
        self.assertAlmostEqual(spur_measure.spur_dbc(2e-3, 250e6, FREF, 2) - base, 6.02, places=2)
        self.assertAlmostEqual(spur_measure.spur_dbc(1e-3, 250e6, FREF, 1) - base, 6.02, places=2)
        self.assertAlmostEqual(spur_measure.spur_dbc(1e-3, 125e6, FREF, 2) - base, -6.02, places=2)

    def test_bad_input_fails(self):
        for arguments in ((0.0, 250e6, FREF, 2), (-1e-3, 250e6, FREF, 2), (1e-3, 0, FREF, 2), (1e-3, 250e6, FREF, 0),
                          (1.0, 250e6, FREF, 2)):
            with self.assertRaises(MeasureError):
                spur_measure.spur_dbc(*arguments)


class Offset(unittest.TestCase):
    def test_zero_crossing(self):
        # 0.15 fC/ps with zero charge at -1 ps
        charges = [0.15e-15 * (t * 1e12 + 1) for t in (-10e-12, 10e-12)]
        self.assertAlmostEqual(spur_measure.zero_charge_offset((-10e-12, 10e-12), charges), -1e-12, delta=1e-16)

    def test_order_does_not_matter(self):
        forward = spur_measure.zero_charge_offset((-10e-12, 10e-12), (-1.2e-15, 1.8e-15))
        backward = spur_measure.zero_charge_offset((10e-12, -10e-12), (1.8e-15, -1.2e-15))
        self.assertAlmostEqual(forward, backward, delta=1e-18)
        self.assertAlmostEqual(forward, -2e-12, delta=1e-16)

    def test_swapped_sign_fails(self):
        with self.assertRaises(MeasureError):
            spur_measure.zero_charge_offset((-10e-12, 10e-12), (1.5e-15, -1.5e-15))
        with self.assertRaises(MeasureError):
            spur_measure.zero_charge_offset((1e-12, 1e-12), (0, 1e-15))
        with self.assertRaises(MeasureError):
            spur_measure.zero_charge_offset((1e-12,), (0,))


class Disturbance(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 40e-9, 4001)
        self.quiet = 0.8 + 1e-4 * np.sin(2 * math.pi * FREF * self.time)

    def test_known_dip(self):
        # a 1 mV dip for 2 ns: 250 MHz/V over 4 GHz times 2 pV s is 0.125 ps
        dip = np.where((self.time >= 10e-9) & (self.time < 12e-9), -1e-3, 0.0)
        result = spur_measure.time_disturbance(self.time, self.quiet + dip, self.quiet, 9e-9, 250e6, 4e9)
        self.assertAlmostEqual(result, 0.125e-12, delta=0.002e-12)

    def test_sign_of_the_disturbance(self):
        bump = np.where((self.time >= 10e-9) & (self.time < 12e-9), 1e-3, 0.0)
        up = spur_measure.time_disturbance(self.time, self.quiet + bump, self.quiet, 9e-9, 250e6, 4e9)
        down = spur_measure.time_disturbance(self.time, self.quiet - bump, self.quiet, 9e-9, 250e6, 4e9)
        self.assertAlmostEqual(up, down, delta=1e-18)
        self.assertAlmostEqual(up, 0.125e-12, delta=0.002e-12)

    def test_largest_excursion_both_orders(self):
        up = np.where((self.time >= 10e-9) & (self.time < 11e-9), 1e-3, 0.0)
        down = np.where((self.time >= 20e-9) & (self.time < 24e-9), -1e-3, 0.0)
        first = spur_measure.time_disturbance(self.time, self.quiet + up + down, self.quiet, 9e-9, 250e6, 4e9)
        up_late = np.where((self.time >= 30e-9) & (self.time < 31e-9), 1e-3, 0.0)
        down_early = np.where((self.time >= 10e-9) & (self.time < 14e-9), -1e-3, 0.0)
        second = spur_measure.time_disturbance(self.time, self.quiet + up_late + down_early, self.quiet, 9e-9, 250e6, 4e9)
        # the running integral peaks at 3 pV s in the first order and 4 pV s in the second
        self.assertAlmostEqual(first, 3e-12 * 250e6 / 4e9, delta=0.003e-12)
        self.assertAlmostEqual(second, 4e-12 * 250e6 / 4e9, delta=0.003e-12)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            spur_measure.time_disturbance(self.time, self.quiet[:-1], self.quiet, 9e-9, 250e6, 4e9)
        with self.assertRaises(MeasureError):
            spur_measure.time_disturbance(self.time, self.quiet, self.quiet, 50e-9, 250e6, 4e9)


class Decisions(unittest.TestCase):
    def record(self, signs, late=()):
        time = np.linspace(0, (len(signs) + 1) * 16e-9 + 4e-9, 20001)
        strobe = np.where(((time - 2e-9) % 16e-9 < 8e-9) & (time >= 2e-9), 1.8, 0.0)
        output = np.zeros_like(time)
        for index, sign in enumerate(signs):
            if index in late:
                continue
            edge = 2e-9 + index * 16e-9 + 2e-9
            output[time >= edge] = 1.8 if sign > 0 else 0.0
        return time, strobe, output

    def test_all_decided(self):
        signs = [1, -1] * 5
        time, strobe, output = self.record(signs)
        self.assertEqual(spur_measure.failed_decisions(time, strobe, {"a": output}, signs, 1.8), {"a": 0})

    def test_held_decision_counts(self):
        signs = [1, -1] * 5
        time, strobe, output = self.record(signs, late={3})
        self.assertEqual(spur_measure.failed_decisions(time, strobe, {"a": output}, signs, 1.8), {"a": 1})

    def test_swapped_sign_counts_every_decision(self):
        signs = [1, -1] * 5
        time, strobe, output = self.record(signs)
        flipped = [-sign for sign in signs]
        self.assertEqual(spur_measure.failed_decisions(time, strobe, {"a": output}, flipped, 1.8), {"a": 10})

    def test_each_comparator_counted(self):
        signs = [1, -1] * 5
        time, strobe, good = self.record(signs)
        _, _, bad = self.record(signs, late={1, 6})
        result = spur_measure.failed_decisions(time, strobe, {"a": good, "b": bad}, signs, 1.8)
        self.assertEqual(result, {"a": 0, "b": 2})
        result = spur_measure.failed_decisions(time, strobe, {"b": bad, "a": good}, signs, 1.8)
        self.assertEqual(result, {"a": 0, "b": 2})

    def test_garbled_input_fails(self):
        signs = [1, -1] * 5
        time, strobe, output = self.record(signs)
        with self.assertRaises(MeasureError):
            spur_measure.failed_decisions(time, strobe, {"a": output}, signs + [1, 1], 1.8)
        with self.assertRaises(MeasureError):
            spur_measure.failed_decisions(time, strobe, {"a": output[:-5]}, signs, 1.8)
        with self.assertRaises(MeasureError):
            spur_measure.failed_decisions(time, strobe, {"a": output}, [1, 0] * 5, 1.8)
        with self.assertRaises(MeasureError):
            spur_measure.failed_decisions(time, strobe, {}, signs, 1.8)


if __name__ == "__main__":
    unittest.main()
