import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "cells"))
import capbias_measure as measure  # noqa: E402

NS = 1e-9


def settling(tau=100 * NS, final=0.7, start=1.8, stop=2000 * NS):
    """An exponential from start to final with a 2 GHz ripple of 2 mV peak to peak on top."""
    time = np.linspace(0, stop, 400001)
    value = final + (start - final) * np.exp(-time / tau) + 1e-3 * np.sin(2 * np.pi * 2e9 * time)
    return time, value


class Ripple(unittest.TestCase):
    def test_peak_to_peak_of_the_clock_ripple(self):
        time, value = settling()
        self.assertAlmostEqual(measure.ripple(time, value, 1990 * NS, 2000 * NS), 2e-3, delta=2e-5)

    def test_garbled_sample_fails(self):
        time, value = settling()
        value[-10] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.ripple(time, value, 1990 * NS, 2000 * NS)


class SettleTime(unittest.TestCase):
    def test_known_exponential(self):
        # 1.1 V away from 0.7 V, within 7 mV after tau * ln(1.1 / 0.006) with the 1 mV ripple taken off
        time, value = settling()
        expected = 100 * NS * np.log(1.1 / (0.007 - 1e-3))
        self.assertAlmostEqual(measure.settle_time(time, value, 0.7, 0.007), expected, delta=0.5 * NS)

    def test_slower_settling_takes_longer(self):
        fast = measure.settle_time(*settling(tau=50 * NS), 0.7, 0.007)
        slow = measure.settle_time(*settling(tau=100 * NS), 0.7, 0.007)
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.02)

    def test_from_below_as_from_above(self):
        above = measure.settle_time(*settling(start=1.8), 0.7, 0.007)
        below = measure.settle_time(*settling(start=-0.4), 0.7, 0.007)
        self.assertAlmostEqual(above, below, delta=0.5 * NS)

    def test_never_settled_fails(self):
        time, value = settling(tau=2000 * NS)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 0.7, 0.007)

    def test_missing_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(np.array([]), np.array([]), 0.7, 0.007)


class CodeSteps(unittest.TestCase):
    def table(self, step=1.1e-12, carry=0.3e-12):
        delay = {code: 600e-12 + code * step for code in range(32)}
        for code in range(16, 32):
            delay[code] += carry - step
        return delay

    def test_known_steps(self):
        steps = measure.code_steps(self.table())
        self.assertAlmostEqual(steps["carry"], 0.3e-12, delta=1e-18)
        self.assertAlmostEqual(steps["first"], 1.1e-12, delta=1e-18)
        self.assertAlmostEqual(steps["mean"], (30 * 1.1e-12 + 0.3e-12) / 31, delta=1e-18)
        self.assertAlmostEqual(steps["below"], 15 * 1.1e-12 + 0.3e-12, delta=1e-18)
        self.assertAlmostEqual(steps["above"], 15 * 1.1e-12, delta=1e-18)

    def test_negative_carry_keeps_its_sign(self):
        self.assertLess(measure.code_steps(self.table(carry=-2e-12))["carry"], 0)

    def test_missing_code_fails(self):
        delay = self.table()
        del delay[15]
        with self.assertRaises(measure.MeasureError):
            measure.code_steps(delay)


if __name__ == "__main__":
    unittest.main()
