import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import measure  # noqa: E402


class Crossings(unittest.TestCase):
    def test_sine_period_and_phase(self):
        time = np.linspace(0, 10e-9, 20001)
        value = 0.6 + 0.4 * np.sin(2 * math.pi * 4e9 * time + 0.3)
        rising = measure.crossings(time, value, 0.6, 1)
        self.assertAlmostEqual(float(np.mean(np.diff(rising))), 250e-12, delta=0.01e-12)
        first = (2 * math.pi - 0.3) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(float(rising[0]), first, delta=0.05e-12)
        falling = measure.crossings(time, value, 0.6, -1)
        self.assertAlmostEqual(float(falling[0]), first - 125e-12, delta=0.05e-12)

    def test_rising_and_falling_are_not_swapped(self):
        time = np.linspace(0, 8e-9, 8001)
        ramp = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9, 4.2e-9, 8e-9], [0, 0, 1.8, 1.8, 0, 0])
        self.assertAlmostEqual(float(measure.crossings(time, ramp, 0.9, 1)[0]), 1.05e-9, delta=1e-13)
        self.assertAlmostEqual(float(measure.crossings(time, ramp, 0.9, -1)[0]), 4.1e-9, delta=1e-13)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, 1)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1], [0, 1, 2], 0.5, 1)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1], [0, 1], 0.5, 0)


class Counting(unittest.TestCase):
    def test_thirty_two_per_period(self):
        oscillator = np.arange(0, 40e-9, 250e-12) + 10e-12
        divided = np.arange(0, 40e-9, 8e-9)
        self.assertEqual(measure.cycles_per_period(oscillator, divided), [32] * 4)

    def test_a_missing_cycle_shows(self):
        oscillator = np.delete(np.arange(0, 40e-9, 250e-12) + 10e-12, 70)
        counts = measure.cycles_per_period(oscillator, np.arange(0, 40e-9, 8e-9))
        self.assertEqual(counts, [32, 32, 31, 32])

    def test_too_few_divided_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycles_per_period([1, 2, 3], [1.5])


class Chain(unittest.TestCase):
    def test_stage_delays_add(self):
        source = np.arange(0, 20e-9, 250e-12)
        first = source[::2] + 40e-12
        second = first[::2] + 100e-12
        self.assertAlmostEqual(measure.chain_delay([second, first, source], 10.2e-9), 140e-12, delta=1e-15)

    def test_no_earlier_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.chain_delay([[5.0], [6.0]], 5.5)


class PhaseError(unittest.TestCase):
    def test_late_feedback_is_positive(self):
        reference = np.arange(0, 80e-9, 8e-9)
        times, errors = measure.phase_errors(reference, reference + 150e-12, 8e-9)
        self.assertEqual(len(times), 10)
        self.assertTrue(np.allclose(errors, 150e-12))
        times, errors = measure.phase_errors(reference, reference - 150e-12, 8e-9)
        self.assertTrue(np.allclose(errors, -150e-12))

    def test_no_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_errors([], [1e-9], 8e-9)


class Settling(unittest.TestCase):
    def test_exponential_known_time(self):
        times = np.arange(0, 10e-6, 8e-9)
        errors = 1e-9 * np.exp(-times / 1e-6)
        settled, settle_time, final = measure.settling(times, errors, band=20e-12, hold=1e-6)
        self.assertTrue(settled)
        self.assertAlmostEqual(settle_time, 1e-6 * math.log(1e-9 / 20e-12), delta=16e-9)
        self.assertAlmostEqual(final, 0.0, delta=1e-12)

    def test_still_moving_is_not_settled(self):
        times = np.arange(0, 2e-6, 8e-9)
        errors = 1e-9 * np.exp(-times / 1e-6)
        settled, _, _ = measure.settling(times, errors, band=20e-12, hold=1e-6)
        self.assertFalse(settled)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.settling([0, 1e-9, 2e-9], [0, 0, 0], band=1e-12, hold=1e-6)


class Agreement(unittest.TestCase):
    def test_worst_in_either_order(self):
        self.assertAlmostEqual(measure.agreement_pct([10, 20], [11, 30]), 50.0)
        self.assertAlmostEqual(measure.agreement_pct([20, 10], [30, 11]), 50.0)
        self.assertAlmostEqual(measure.agreement_pct([10], [5]), 50.0)

    def test_zero_or_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.agreement_pct([0], [1])
        with self.assertRaises(measure.MeasureError):
            measure.agreement_pct([1], [float("nan")])


class Charge(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(measure.net_charge([80e-12, 2.5e-12], [1e-3, 4e-3]), 90e-15)
        self.assertAlmostEqual(measure.net_charge([80e-12, 2.5e-12], [-1e-3, -4e-3]), -90e-15)
        with self.assertRaises(measure.MeasureError):
            measure.net_charge([1e-12], [])


class Table(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "table.txt"
        path.write_text(text)
        return path

    def test_reads_named_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
        table = measure.read_table(path, ["v(b)", "v(a)"])
        self.assertEqual(list(table["v(b)"]), [2, 4, 6])
        self.assertEqual(list(table["v(a)"]), [1, 3, 5])

    def test_missing_garbled_or_short_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/table.txt", ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n"), ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n"), ["v(c)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n"), ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(" time v(a)\n 2e-9 1\n 1e-9 2\n 3e-9 3\n"), ["v(a)"])


if __name__ == "__main__":
    unittest.main()
