import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches" / "loop"), str(ROOT / "benches"),
                str(ROOT / "model")]
import model  # noqa: E402
from spicebench import BenchError, MeasureError  # noqa: E402


class Threshold(unittest.TestCase):
    def square(self, duty, low=0.0, high=1.8):
        phase = np.arange(2000) / 100 % 1.0
        return np.where(phase < duty, high, low)

    def test_halfway_at_either_duty(self):
        self.assertAlmostEqual(model.midpoint(self.square(0.51)), 0.9)
        self.assertAlmostEqual(model.midpoint(self.square(0.49)), 0.9)

    def test_follows_the_rails(self):
        self.assertAlmostEqual(model.midpoint(self.square(0.5, 0.2, 1.6)), 0.9)
        self.assertAlmostEqual(model.midpoint(self.square(0.5, 0.0, 0.9)), 0.45)

    def test_flat_signal_fails(self):
        with self.assertRaises(BenchError):
            model.midpoint(np.full(100, 1.8))


def tank_crossings(frequency, stop=3e-9, phase=0.3, step=5e-12):
    time = np.arange(0, stop, step)
    wave = 1.2 * np.sin(2 * math.pi * frequency * time + phase)
    return (model.measure.crossings(time, wave, 0.0, 1), model.measure.crossings(time, wave, 0.0, -1))


class CrossingFrequency(unittest.TestCase):
    def test_known_frequency(self):
        rising, falling = tank_crossings(3.9876e9)
        found = model.crossing_frequency(rising, falling, 1.0e-9, 1.7e-9)
        self.assertAlmostEqual(found / 1e6, 3987.6, delta=0.05)

    def test_swapped_edges_read_the_same(self):
        rising, falling = tank_crossings(4.0123e9)
        self.assertAlmostEqual(model.crossing_frequency(falling, rising, 1.0e-9, 1.7e-9) / 1e6, 4012.3, delta=0.05)

    def test_one_direction_missing_fails(self):
        rising, _ = tank_crossings(4e9)
        with self.assertRaises(MeasureError):
            model.crossing_frequency(rising, np.array([]), 1.0e-9, 1.7e-9)

    def test_short_window_fails(self):
        rising, falling = tank_crossings(4e9)
        with self.assertRaises(MeasureError):
            model.crossing_frequency(rising, falling, 1.0e-9, 1.2e-9)

    def test_window_beyond_the_run_fails(self):
        rising, falling = tank_crossings(4e9)
        with self.assertRaises(MeasureError):
            model.crossing_frequency(rising, falling, 3.0e-9, 3.7e-9)


class Sweep(unittest.TestCase):
    def test_order(self):
        order = model.there_and_back(0.55, 1.05, 0.05)
        volts = [round(value, 6) for value in order]
        self.assertEqual(volts[:3], [0.45, 0.5, 0.55])
        self.assertEqual(volts[12:16], [1.05, 1.1, 1.15, 1.1])
        self.assertEqual(volts[-1], 0.5)
        self.assertEqual(len(order), 28)

    def test_uneven_window_keeps_both_ends(self):
        order = model.there_and_back(0.55, 1.00, 0.07)
        self.assertAlmostEqual(min(order[1:]), 0.55 - 0.45 / 7)
        self.assertAlmostEqual(max(order), 1.00 + 2 * 0.45 / 7)

    def drifting(self, order, drift, lag):
        """A 200 MHz/V band read once a segment, with a steady drift and a lag of each step."""
        points, previous = [], order[0]
        for index, vctrl in enumerate(order):
            frequency = 4e9 + 200e6 * (vctrl - 0.8) + drift * index - lag * 200e6 * (vctrl - previous)
            points.append((vctrl, frequency))
            previous = vctrl
        return points

    def test_drift_and_lag_cancel(self):
        for drift in (-0.4e6, 0.4e6):
            means = model.both_ways(self.drifting(model.there_and_back(0.55, 1.05, 0.05), drift, 0.1))
            volts, freqs = np.transpose(means)
            self.assertTrue(np.allclose(np.diff(freqs) / np.diff(volts), 200e6, rtol=1e-6))
            self.assertAlmostEqual(volts[0], 0.5)
            self.assertAlmostEqual(volts[-1], 1.1)

    def test_window_ends_kept_exactly(self):
        low, high = 0.57689009568, 1.1013356372
        volts, _ = np.transpose(model.both_ways(self.drifting(model.there_and_back(low, high, 0.05), 0.0, 0.0)))
        self.assertIn(low, volts)
        self.assertIn(high, volts)

    def test_one_way_sweep_fails(self):
        order = model.there_and_back(0.55, 1.05, 0.05)[:15]
        with self.assertRaises(MeasureError):
            model.both_ways(self.drifting(order, 0.4e6, 0.0))

    def test_point_read_three_times_fails(self):
        order = model.there_and_back(0.55, 1.05, 0.05)
        with self.assertRaises(MeasureError):
            model.both_ways(self.drifting(order + [order[-1]], 0.0, 0.0))


class CoarseGuess(unittest.TestCase):
    def bank(self, codes):
        """1 / f^2 linear in the code, 4.4 GHz at code 0 and 3.6 GHz at 31."""
        low, high = 4.4e9 ** -2, 3.6e9 ** -2
        return [(low + (high - low) * code / 31) ** -0.5 for code in codes]

    def test_code_of_the_target(self):
        low, high = 4.4e9 ** -2, 3.6e9 ** -2
        exact = (4e9 ** -2 - low) / (high - low) * 31
        codes = (0, 8, 16, 24, 31)
        self.assertEqual(model.coarse_guess(codes, self.bank(codes)), int(round(exact)))
        self.assertEqual(int(round(exact)), 13)

    def test_rising_bank_fails(self):
        codes = (0, 8, 16, 24, 31)
        with self.assertRaises(BenchError):
            model.coarse_guess(codes, self.bank(codes)[::-1])
        with self.assertRaises(BenchError):
            model.coarse_guess(codes[:1], self.bank(codes)[:1])


if __name__ == "__main__":
    unittest.main()
