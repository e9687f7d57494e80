import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pi"))
import pi_measure as measure  # noqa: E402

PS = 1e-12
NANO = 1e-9


def clock(edges_at, stop, edge=30 * PS, step=1 * PS, high=1.8):
    """A trapezoid clock sampled every step, with rising and falling 50 % points given."""
    time = np.arange(0, stop, step)
    points, values = [0.0], [0.0]
    for rise, fall in edges_at:
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    return time, np.interp(time, points, values)


class Edges(unittest.TestCase):
    def test_known_edges(self):
        time, value = clock([(1000 * PS, 1250.3 * PS), (1500 * PS, 1750 * PS)], 2000 * PS)
        rising, falling = measure.edges(time, value, 0.9, 0.3)
        np.testing.assert_allclose(rising, [1000 * PS, 1500 * PS], atol=0.01 * PS)
        np.testing.assert_allclose(falling, [1250.3 * PS, 1750 * PS], atol=0.01 * PS)

    def test_rising_and_falling_are_not_swapped(self):
        time = np.linspace(0, 8e-9, 8001)
        ramp = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9, 4.2e-9, 8e-9], [0, 0, 1.8, 1.8, 0, 0])
        rising, falling = measure.edges(time, ramp, 0.9, 0.3)
        self.assertAlmostEqual(float(rising[0]), 1.05e-9, delta=1e-14)
        self.assertAlmostEqual(float(falling[0]), 4.1e-9, delta=1e-14)

    def test_ringing_at_the_threshold_gives_one_edge(self):
        time = np.arange(0, 400) * PS
        value = np.interp(time, [0, 100 * PS, 110 * PS, 120 * PS, 130 * PS, 200 * PS],
                          [0, 0.95, 0.85, 0.95, 1.8, 1.8])
        rising, falling = measure.edges(time, value, 0.9, 0.3)
        self.assertEqual(rising.size, 1)
        self.assertEqual(falling.size, 0)
        self.assertAlmostEqual(float(rising[0]), 115 * PS, delta=0.01 * PS)   # last crossing before the band

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.edges([0, 1, 2], [0, float("nan"), 1], 0.5, 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.edges([0, 1], [0, 1, 2], 0.5, 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.edges([0, 1, 1], [0, 1, 0], 0.5, 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.edges([0, 1, 2], [0, 1, 0], 0.5, 0)


class Delays(unittest.TestCase):
    def test_known_delays_pair_by_count(self):
        inputs = np.array([0, 500, 1000, 1500]) * PS
        outputs = np.array([680, 1181.25, 1680]) * PS
        np.testing.assert_allclose(measure.paired_delays(inputs, outputs, 500 * PS),
                                   np.array([680, 681.25, 680]) * PS)

    def test_pairs_that_do_not_line_up_fail(self):
        inputs = np.array([0, 500, 1000]) * PS
        with self.assertRaises(measure.MeasureError):
            measure.paired_delays(inputs, np.array([100, 600, 1400]) * PS, 500 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.paired_delays(inputs[:1], np.array([100, 600]) * PS, 500 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.paired_delays(inputs, np.array([-10]) * PS, 500 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.paired_delays(inputs, [], 500 * PS)

    def test_settled_mean_and_range(self):
        delays = np.array([1, 2, 3, 4, 5.0])
        self.assertEqual(measure.settled(delays, 1, 3), 3.0)
        with self.assertRaises(measure.MeasureError):
            measure.settled(delays, 3, 5)


class Steps(unittest.TestCase):
    def table(self):
        return 600 * PS + np.arange(32) * 1.25 * PS

    def test_uniform_table(self):
        figures = measure.step_figures(self.table())
        self.assertAlmostEqual(figures["step_mean"], 1.25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["span"], 38.75 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["step_carry"], 1.25 * PS, delta=1e-6 * PS)

    def test_carry_and_extremes_in_both_orders(self):
        table = self.table()
        table[16:] += 1.0 * PS                     # carry 2.25 ps
        table[5:] -= 0.75 * PS                     # step 4 to 5 is 0.5 ps
        figures = measure.step_figures(table)
        self.assertAlmostEqual(figures["step_carry"], 2.25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["step_max"], 2.25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["step_min"], 0.5 * PS, delta=1e-6 * PS)

        table = self.table()
        table[26:] += 1.0 * PS                     # large step late
        table[3:] -= 0.75 * PS                     # small step early
        figures = measure.step_figures(table)
        self.assertAlmostEqual(figures["step_max"], 2.25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["step_min"], 0.5 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["step_carry"], 1.25 * PS, delta=1e-6 * PS)

    def test_falling_table_gives_negative_steps(self):
        figures = measure.step_figures(self.table()[::-1])
        self.assertAlmostEqual(figures["step_mean"], -1.25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["span"], -38.75 * PS, delta=1e-6 * PS)

    def test_bad_tables_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_figures(self.table()[:31])
        table = self.table()
        table[7] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.step_figures(table)


class Ratios(unittest.TestCase):
    def table(self):
        return 600 * PS + np.arange(32) * 1.25 * PS

    def test_uniform_table_and_span_sides(self):
        figures = measure.step_figures(self.table())
        self.assertAlmostEqual(figures["span_below"], 20 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["span_above"], 18.75 * PS, delta=1e-6 * PS)
        low, high = measure.step_ratios(self.table())
        self.assertAlmostEqual(low, 1.0, delta=1e-9)
        self.assertAlmostEqual(high, 1.0, delta=1e-9)

    def test_a_large_carry_and_a_small_step_in_both_orders(self):
        for big, small in ((16, 4), (4, 16)):
            table = self.table()
            table[big:] += 1.25 * PS                  # one step of 2.5 ps
            table[small:] -= 0.625 * PS               # one step of 0.625 ps
            mean = (table[31] - table[0]) / 31
            low, high = measure.step_ratios(table)
            self.assertAlmostEqual(high, 2.5 * PS / mean, delta=1e-9)
            self.assertAlmostEqual(low, 0.625 * PS / mean, delta=1e-9)
            self.assertGreater(high, 1.9)
            self.assertLess(low, 0.55)

    def test_sides_follow_code_16(self):
        table = self.table()
        table[16:] += 5 * PS
        figures = measure.step_figures(table)
        self.assertAlmostEqual(figures["span_below"], 25 * PS, delta=1e-6 * PS)
        self.assertAlmostEqual(figures["span_above"], 18.75 * PS, delta=1e-6 * PS)

    def test_a_table_without_a_positive_mean_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_ratios(self.table()[::-1])
        with self.assertRaises(measure.MeasureError):
            measure.step_ratios(np.full(32, 600 * PS))
        with self.assertRaises(measure.MeasureError):
            measure.step_ratios(self.table()[:30])


class Update(unittest.TestCase):
    OLD, NEW, HALF = 700 * PS, 701.25 * PS, 0.625 * PS

    def test_clean_update_passes(self):
        delays = np.array([700, 700, 700.6, 701.25, 701.25]) * PS
        self.assertEqual(measure.update_check(delays, self.OLD, self.NEW, self.HALF), (0, 0.0))
        self.assertEqual(measure.update_check(delays[::-1], self.NEW, self.OLD, self.HALF), (0, 0.0))

    def test_excess_above_and_below(self):
        delays = np.array([700, 703, 698.9, 701.25]) * PS
        excess = measure.update_excess(delays, self.OLD, self.NEW, self.HALF)
        np.testing.assert_allclose(excess / PS, [0, 1.125, 0.475, 0], atol=1e-9)

    def test_worst_is_picked_in_both_orders(self):
        first = np.array([700, 720, 699, 701.25]) * PS       # code 31 like edge first
        second = np.array([700, 699, 720, 701.25]) * PS
        for delays in (first, second):
            count, worst = measure.update_check(delays, self.OLD, self.NEW, self.HALF)
            self.assertEqual(count, 2)
            self.assertAlmostEqual(worst / PS, 720 - 701.875, delta=1e-6)

    def test_window_does_not_depend_on_the_order_of_codes(self):
        delays = np.array([702.5]) * PS
        up = measure.update_excess(delays, self.OLD, self.NEW, self.HALF)
        down = measure.update_excess(delays, self.NEW, self.OLD, self.HALF)
        np.testing.assert_allclose(up, down)
        self.assertAlmostEqual(float(up[0]) / PS, 0.625, delta=1e-9)

    def test_update_not_taken_counts(self):
        delays = np.array([700, 700, 700, 700]) * PS
        count, worst = measure.update_check(delays, self.OLD, self.NEW, self.HALF)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(worst / PS, 0.625, delta=1e-6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.update_check([], self.OLD, self.NEW, self.HALF)
        with self.assertRaises(measure.MeasureError):
            measure.update_check([700 * PS], self.OLD, self.NEW, 0)


class Tables(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "edges.txt"
        path.write_text(text)
        return path

    def test_reads_named_columns(self):
        path = self.write("time v(clkin) v(clkout)\n0 0 0\n1e-12 0.1 0.2\n2e-12 0.3 0.4\n")
        table = measure.read_table(path, ["v(clkin)", "v(clkout)"])
        np.testing.assert_allclose(table["v(clkout)"], [0, 0.2, 0.4])

    def test_missing_or_garbled_tables_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(Path(tempfile.mkdtemp()) / "none.txt", ["v(clkin)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(clkin)\n0 0\n1e-12 x\n"), ["v(clkin)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(clkin)\n0 0\n1e-12 0.1\n"), ["v(clkout)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(clkin)\n0 0\n1e-12 0.1 0.2\n"), ["v(clkin)"])


class Average(unittest.TestCase):
    def test_known_mean_of_a_ramp(self):
        time = np.linspace(0, 10 * NANO, 101)
        self.assertAlmostEqual(measure.average(time, 2 * time / NANO, 2 * NANO, 6 * NANO), 8.0, places=9)

    def test_uneven_steps_weigh_by_length(self):
        time = np.array([0, 1, 1.1, 10]) * NANO
        value = np.array([0.0, 0.0, 1.0, 1.0])
        self.assertAlmostEqual(measure.average(time, value, 0, 10 * NANO), (0.05 + 8.9) / 10, places=9)

    def test_window_outside_the_record_fails(self):
        time = np.linspace(0, 10 * NANO, 101)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, time, 5 * NANO, 11 * NANO)

    def test_supply_current_keeps_its_sign(self):
        time = np.linspace(0, 10 * NANO, 101)
        current = np.where(time < 5 * NANO, -2e-3, -6e-3)
        self.assertAlmostEqual(measure.average(time, current, 0, 10 * NANO), -4e-3, delta=5e-5)

    def test_garbled_current_fails(self):
        time = np.linspace(0, 10 * NANO, 101)
        current = np.full_like(time, -4e-3)
        current[50] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.average(time, current, 0, 10 * NANO)


if __name__ == "__main__":
    unittest.main()


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pi"))
import pi_bench  # noqa: E402


class BenchFigures(unittest.TestCase):
    """The bench's figures from delays that follow a known code table, switching where the schedule says."""

    def delays(self, table, first_edge):
        slots = pi_bench.schedule()
        cycles = pi_bench.LEAD + len(slots) * pi_bench.SLOT + pi_bench.TAIL
        codes = np.zeros(cycles, int)
        for index, (_, _, new, _) in enumerate(slots):
            codes[pi_bench.LEAD + index * pi_bench.SLOT + first_edge:] = new
        return slots, table[codes]

    def test_known_tables_give_their_figures(self):
        rising = 600 * PS + np.arange(32) * 1.25 * PS
        falling = 590 * PS + np.arange(32) * 1.25 * PS
        falling[16:] += 1.0 * PS                       # falling carry 2.25 ps, rising carry 1.25 ps
        slots, rise = self.delays(rising, 5)
        _, fall = self.delays(falling, 4)
        result, table_rise, table_fall = pi_bench.figures(slots, rise, fall)
        np.testing.assert_allclose(table_rise, rising, atol=1e-6 * PS)
        np.testing.assert_allclose(table_fall, falling, atol=1e-6 * PS)
        self.assertAlmostEqual(result["step_max_ps"], 2.25, delta=1e-6)
        self.assertAlmostEqual(result["step_rise_max_ps"], 1.25, delta=1e-6)
        self.assertAlmostEqual(result["step_fall_carry_ps"], 2.25, delta=1e-6)
        self.assertAlmostEqual(result["step_ratio_max"], 2.25 / (39.75 / 31), delta=1e-6)
        self.assertAlmostEqual(result["span_side_min_ps"], 18.75, delta=1e-6)
        self.assertEqual(result["update_violations"], 0)
        self.assertEqual(result["update_cases"], 96)

    def test_an_edge_outside_the_window_is_counted(self):
        rising = 600 * PS + np.arange(32) * 1.25 * PS
        slots, rise = self.delays(rising, 5)
        _, fall = self.delays(rising - 10 * PS, 4)
        index = next(i for i, slot in enumerate(slots) if slot[0] == "update")
        cycle = pi_bench.LEAD + index * pi_bench.SLOT
        fall = fall.copy()
        fall[cycle + 4] += 3 * PS                      # first falling edge at the new code, 3 ps late
        result, _, _ = pi_bench.figures(slots, rise, fall)
        self.assertEqual(result["update_violations"], 1)
        self.assertAlmostEqual(result["update_worst_excess_ps"], 3 - 0.625, delta=1e-6)   # edge at the new code + 3 ps
