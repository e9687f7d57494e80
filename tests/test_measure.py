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


class Windows(unittest.TestCase):
    def test_mean_over_whole_periods(self):
        time = np.linspace(0, 4e-9, 4001)
        value = 0.8 + 0.05 * np.sin(2 * math.pi * 2e9 * time) + 0.01 * (time > 2e-9)
        self.assertAlmostEqual(measure.window_mean(time, value, 0.5e-9, 1.5e-9), 0.8, delta=1e-6)
        self.assertAlmostEqual(measure.window_mean(time, value, 2.5e-9, 3.5e-9), 0.81, delta=1e-6)
        self.assertAlmostEqual(measure.window_mean(time, time, 1e-9, 3e-9), 2e-9, delta=1e-15)

    def test_window_outside_or_backwards_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.window_mean(time, time, 0.5e-9, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.window_mean(time, time, 0.6e-9, 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.window_mean(time, time[:5], 0.1e-9, 0.2e-9)


class Edges(unittest.TestCase):
    def test_nearest_edge_each_side(self):
        edges = [1e-9, 9e-9, 17e-9]
        found = measure.nearest_edges(edges, [1.2e-9, 8.7e-9, 17.1e-9], 0.5e-9)
        self.assertTrue(np.allclose(found, [1e-9, 9e-9, 17e-9]))
        with self.assertRaises(measure.MeasureError):
            measure.nearest_edges(edges, [5e-9], 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.nearest_edges([], [5e-9], 0.5e-9)

    def test_prediction_from_the_last_periods(self):
        edges = 0.3e-9 + 8.01e-9 * np.arange(6)
        predicted = measure.next_edges(edges, 45e-9, 2)
        self.assertTrue(np.allclose(predicted, [0.3e-9 + 8.01e-9 * 6, 0.3e-9 + 8.01e-9 * 7]))
        predicted = measure.next_edges(edges, 40.36e-9, 1)
        self.assertAlmostEqual(float(predicted[0]), 0.3e-9 + 8.01e-9 * 6, delta=1e-15)
        uneven = [1e-9, 9.02e-9, 17.02e-9]
        self.assertAlmostEqual(float(measure.next_edges(uneven, 18e-9, 1)[0]), 25.03e-9, delta=1e-15)
        self.assertAlmostEqual(float(measure.next_edges(uneven[:2], 10e-9, 1)[0]), 17.04e-9, delta=1e-15)
        with self.assertRaises(measure.MeasureError):
            measure.next_edges(edges[:1], 45e-9, 2)


class FilterCharge(unittest.TestCase):
    def test_net_of_the_baseline(self):
        run = [(0.800, 0.801), (0.810, 0.812)]
        baseline = [(0.800, 0.800), (0.810, 0.8105)]
        self.assertAlmostEqual(measure.filter_charge(80e-12, 3.5e-12, run, baseline), 80e-15 + 3.5e-12 * 1.5e-3)
        self.assertAlmostEqual(measure.filter_charge(80e-12, 3.5e-12, baseline, run), -(80e-15 + 3.5e-12 * 1.5e-3))

    def test_ratio_sign_and_size(self):
        errors = [-200e-12, -180e-12]
        self.assertAlmostEqual(measure.charge_ratio(-57e-15, 150e-6, errors), 1.0)
        self.assertAlmostEqual(measure.charge_ratio(57e-15, 150e-6, errors), -1.0)
        self.assertAlmostEqual(measure.charge_ratio(28.5e-15, 150e-6, [200e-12, 180e-12]), 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.charge_ratio(1e-15, 150e-6, [1e-12, -1e-12])


class Trajectory(unittest.TestCase):
    def test_largest_gap_in_either_order(self):
        run, model = [1e-9, 0.5e-9, 0.1e-9], [1e-9, 0.6e-9, 0.05e-9]
        self.assertAlmostEqual(measure.trajectory_gap(run, model, 1e-9), 10.0)
        self.assertAlmostEqual(measure.trajectory_gap(model, run, 1e-9), 10.0)
        self.assertAlmostEqual(measure.trajectory_gap(run, model, 0.5e-9), 20.0)

    def test_unequal_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trajectory_gap([1, 2], [1, 2, 3], 1)
        with self.assertRaises(measure.MeasureError):
            measure.trajectory_gap([1, float("nan")], [1, 2], 1)
        with self.assertRaises(measure.MeasureError):
            measure.trajectory_gap([1, 2], [1, 2], 0)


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
