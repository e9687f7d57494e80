import re
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches" / "quad"),
                str(Path(__file__).resolve().parents[1] / "benches")]
import quad_measure as measure  # noqa: E402

PS = 1e-12
PERIOD = 500 * PS
FREQUENCY = 1 / PERIOD


def clock(delay, duty=0.5, periods=12, edge=30 * PS, step=1 * PS, high=1.8, period=PERIOD):
    """A trapezoid clock whose rising mid-swing crossings fall at delay + k * period."""
    points, values = [0.0], [0.0]
    for index in range(-1, periods + 1):
        rise = delay + index * period
        fall = rise + duty * period
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    time = np.arange(0, periods * period, step)
    order = np.argsort(points, kind="stable")
    return time, np.interp(time, np.array(points)[order], np.array(values)[order])


class QuadratureError(unittest.TestCase):
    def pair(self, skew):
        time, clock_i = clock(100 * PS)
        _, clock_q = clock(100 * PS + PERIOD / 4 + skew)
        return time, clock_i, clock_q

    def test_known_lag_both_signs(self):
        for skew, expected in [(3 * PS, 2.16), (-3 * PS, -2.16), (0.0, 0.0), (10 * PS, 7.2)]:
            time, clock_i, clock_q = self.pair(skew)
            error = measure.quadrature_error_deg(time, clock_i, clock_q, FREQUENCY, 1 * PERIOD, 8)
            self.assertAlmostEqual(error, expected, delta=0.01)

    def test_duty_cycle_does_not_bias_it(self):
        time, clock_i = clock(100 * PS, duty=0.47)
        _, clock_q = clock(100 * PS + PERIOD / 4 + 2 * PS, duty=0.53)
        # the fundamental sits at the mean of the rising and falling crossings
        expected = (2 * PS + 0.03 * PERIOD) / PERIOD * 360
        error = measure.quadrature_error_deg(time, clock_i, clock_q, FREQUENCY, PERIOD, 8)
        self.assertAlmostEqual(error, expected, delta=0.01)

    def test_swapped_inputs_are_not_the_same(self):
        time, clock_i, clock_q = self.pair(3 * PS)
        error = measure.quadrature_error_deg(time, clock_q, clock_i, FREQUENCY, PERIOD, 8)
        self.assertAlmostEqual(abs(error), 180 - 2.16, delta=0.01)

    def test_delay_change_between_windows(self):
        # 7 ps later from the sixth period on
        time, early = clock(100 * PS, periods=12)
        _, late = clock(107 * PS, periods=12)
        value = np.where(time < 5.5 * PERIOD, early, late)
        later = measure.delay_change(time, value, FREQUENCY, (PERIOD, 4), (6 * PERIOD, 5))
        self.assertAlmostEqual(later, 7 * PS, delta=0.05 * PS)
        earlier = measure.delay_change(time, value, FREQUENCY, (6 * PERIOD, 5), (PERIOD, 4))
        self.assertAlmostEqual(earlier, -7 * PS, delta=0.05 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.delay_change(time, value, FREQUENCY, (PERIOD, 4), (9 * PERIOD, 5))

    def test_wrong_period_count_fails(self):
        time, clock_i, clock_q = self.pair(0.0)
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error_deg(time, clock_i, clock_q, FREQUENCY, PERIOD, 7.5)
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error_deg(time, clock_i, clock_q, FREQUENCY, PERIOD, 40)
        with self.assertRaises(measure.MeasureError):
            measure.whole_periods(0.0, 3.5 * PERIOD, FREQUENCY)
        self.assertEqual(measure.whole_periods(0.0, 6.99 * PERIOD, FREQUENCY), 6)

    def test_garbled_input_fails(self):
        time, clock_i, clock_q = self.pair(0.0)
        broken = clock_q.copy()
        broken[2000] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error_deg(time, clock_i, broken, FREQUENCY, PERIOD, 8)
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error_deg(time, clock_i, np.full_like(clock_q, 0.9), FREQUENCY, PERIOD, 8)
        # a clock at half the frequency has no component at this one
        _, slow = clock(100 * PS, periods=6, period=2 * PERIOD)
        with self.assertRaises(measure.MeasureError):
            measure.quadrature_error_deg(time, clock_i, slow[:len(time)], FREQUENCY, PERIOD, 8)


class Codes(unittest.TestCase):
    def pins(self):
        time = np.arange(0, 100e-9, 10 * PS)
        load = np.interp(time, [0, 20e-9, 20.1e-9, 60e-9, 60.1e-9], [0, 0, 1.8, 1.8, 0])
        bits = []
        for bit in (4, 3, 2, 1, 0):
            first, second = (28 >> bit) & 1, (15 >> bit) & 1
            bits.append(np.interp(time, [0, 40e-9, 40.1e-9], [1.8 * first, 1.8 * first, 1.8 * second]))
        return time, bits, load

    def test_windows_carry_the_code_at_each_toggle(self):
        time, bits, load = self.pins()
        windows = measure.code_windows(time, bits, load, 1.8, 3e-9, time[-1])
        self.assertEqual([w[0] for w in windows], [28, 15])
        self.assertAlmostEqual(windows[0][1], 23.05e-9, delta=20 * PS)
        self.assertAlmostEqual(windows[0][2], 60.05e-9, delta=20 * PS)
        self.assertEqual(measure.longest_window(windows, 15)[0], 15)
        with self.assertRaises(measure.MeasureError):
            measure.longest_window(windows, 16)

    def test_longest_hold_of_a_code(self):
        windows = [(16, 11e-9, 55e-9), (15, 55e-9, 95e-9), (16, 95e-9, 96e-9)]
        self.assertEqual(measure.longest_window(windows, 16), (16, 11e-9, 55e-9))
        self.assertEqual(measure.longest_window(windows[::-1], 16), (16, 11e-9, 55e-9))

    def test_pin_between_the_rails_fails(self):
        time, bits, load = self.pins()
        bits[2] = np.full_like(time, 0.9)
        with self.assertRaises(measure.MeasureError):
            measure.code_windows(time, bits, load, 1.8, 3e-9, time[-1])

    def test_no_toggle_fails(self):
        time, bits, _ = self.pins()
        with self.assertRaises(measure.MeasureError):
            measure.code_windows(time, bits, np.zeros_like(time), 1.8, 3e-9, time[-1])

    def test_final_pair_is_the_last_two_loads(self):
        held_up = [(16, 11e-9, 55e-9), (17, 55e-9, 150e-9)]
        held_down = [(16, 11e-9, 55e-9), (15, 55e-9, 150e-9)]
        reversed_up = [(16, 11e-9, 55e-9), (15, 55e-9, 95e-9), (16, 95e-9, 96e-9)]
        self.assertEqual(measure.final_pair(held_up), [17, 16])
        self.assertEqual(measure.final_pair(held_down), [15, 16])
        self.assertEqual(measure.final_pair(reversed_up), [16, 15])

    def test_final_pair_of_one_code_or_codes_apart_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.final_pair([(16, 11e-9, 150e-9)])
        with self.assertRaises(measure.MeasureError):
            measure.final_pair([(16, 11e-9, 55e-9), (18, 55e-9, 150e-9)])
        with self.assertRaises(measure.MeasureError):
            measure.final_pair([])

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([(16, 0.4), (15, -1.1)]), (15, -1.1))
        self.assertEqual(measure.worst([(15, -1.1), (16, 0.4)]), (15, -1.1))
        self.assertEqual(measure.worst([(16, 1.3), (15, -0.2)]), (16, 1.3))
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class Null(unittest.TestCase):
    def test_null_between_two_codes_in_either_order(self):
        for pair in ([(16, 0.3), (15, -0.6)], [(15, -0.6), (16, 0.3)]):
            null, step = measure.null_code(pair)
            self.assertAlmostEqual(null, 15 + 0.6 / 0.9, delta=1e-9)
            self.assertAlmostEqual(step, 0.9, delta=1e-9)

    def test_codes_apart_or_a_falling_step_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.null_code([(17, 0.3), (15, -0.6)])
        with self.assertRaises(measure.MeasureError):
            measure.null_code([(16, -0.6), (15, 0.3)])

    def test_edge_rate_of_a_ramp(self):
        time, value = clock(100 * PS, edge=40 * PS)
        # 1.8 V over 40 ps at mid-swing
        self.assertAlmostEqual(measure.edge_rate(time, value, 1.8), 1.8 / 40e-12, delta=0.02 * 1.8 / 40e-12)
        with self.assertRaises(measure.MeasureError):
            measure.edge_rate(time, np.zeros_like(time), 1.8)


class Detector(unittest.TestCase):
    def test_levels_before_the_last_strobe(self):
        time = np.arange(0, 50e-9, 10 * PS)
        # the comparator kicks the common mode at each strobe and it recovers within 5 ns
        strobe = np.where((time % 12e-9) < 6e-9, 1.8, 0.0)
        kick = -0.2 * np.exp(-(time % 12e-9) / 1e-9)
        positive = 0.9 + 0.012 + 0.0005 * np.sin(2 * np.pi * 4e9 * time) + kick
        negative = 0.9 - 0.012 + kick
        difference, common, ripple = measure.detector_at_strobe(time, positive, negative, strobe, 1.8,
                                                                10e-9, 48e-9, 1e-9)
        self.assertAlmostEqual(difference, 0.024, delta=2e-5)
        self.assertAlmostEqual(common, 0.9, delta=1e-3)
        self.assertAlmostEqual(ripple, 0.001, delta=2e-5)
        with self.assertRaises(measure.MeasureError):
            measure.detector_at_strobe(time, positive, negative, strobe, 1.8, 37e-9, 47e-9, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.detector_at_strobe(time, positive, negative, np.zeros_like(time), 1.8, 10e-9, 48e-9, 1e-9)

    def test_null_from_either_order(self):
        # 20 mV/ps with 2 mV at zero skew
        for a, b in [((-1.0, -0.018), (0.5, 0.012)), ((0.5, 0.012), (-1.0, -0.018))]:
            offset, slope = measure.null_offset(a[0] * PS, a[1], b[0] * PS, b[1])
            self.assertAlmostEqual(offset, 0.002, delta=1e-9)
            self.assertAlmostEqual(slope * PS, 0.020, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.null_offset(PS, 0.01, PS, 0.02)

    def test_error_at_the_measured_slope(self):
        # 2 mV and half of 0.8 mV at 20 mV/ps is 0.12 ps, or 0.0864 deg of 500 ps
        for asymmetry in (0.002, -0.002):
            self.assertAlmostEqual(measure.detector_error_deg(asymmetry, 0.0008, 0.020 / PS, PERIOD), 0.0864, delta=1e-6)
        self.assertAlmostEqual(measure.detector_error_deg(0.002, 0.0008, 0.040 / PS, PERIOD), 0.0432, delta=1e-6)

    def test_garbled_detector_figures_fail(self):
        for figures in [(np.nan, 0.0008, 0.020 / PS), (0.002, 0.0008, 0.0), (0.002, 0.0008, -0.020 / PS),
                        (0.002, -0.0008, 0.020 / PS), (0.002, 0.0008, np.inf)]:
            with self.assertRaises(measure.MeasureError):
                measure.detector_error_deg(*figures, PERIOD)


class Comparator(unittest.TestCase):
    def record(self, delays):
        # strobes rise at 1.2 + 8k ns, high for 4 ns; the output toggles the given delay after some
        time = np.arange(0, 40e-9, 10 * PS)
        strobe = np.where(((time - 1.2e-9) % 8e-9 < 4e-9) & (time > 1.2e-9), 1.8, 0.0)
        level, points, values = 0.0, [0.0], [0.0]
        for index, delay in enumerate(delays):
            if delay is not None:
                moment = 1.2e-9 + 8e-9 * index + delay
                points += [moment - 20 * PS, moment + 20 * PS]
                values += [level, 1.8 - level]
                level = 1.8 - level
        points.append(time[-1])
        values.append(level)
        return time, strobe, np.interp(time, points, values)

    def test_resolution_and_late_toggles(self):
        # clock edges at 1 + 4k ns sample the strobe of 1.2 ns at 5 ns
        time, strobe, sign = self.record([2.5e-9, None, 3.9e-9, 1.0e-9])
        found = measure.decisions(time, strobe, sign, 1.8)
        self.assertEqual(len(found), 3)
        self.assertAlmostEqual(found[1][1] - found[1][0], 3.9e-9, delta=20 * PS)
        resolution, late = measure.comparator_timing(time, strobe, sign, 1.8, 1e-9, 4e-9)
        self.assertAlmostEqual(resolution, 3.9e-9, delta=20 * PS)
        self.assertEqual(late, 1)
        _, late = measure.comparator_timing(time, strobe, sign, 1.8, 1e-9, 8e-9)
        self.assertEqual(late, 0)

    def test_no_toggle_fails(self):
        time, strobe, sign = self.record([None, None, None])
        with self.assertRaises(measure.MeasureError):
            measure.decisions(time, strobe, sign, 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.decisions(time, np.zeros_like(time), self.record([2e-9])[2], 1.8)


class StartState(unittest.TestCase):
    def levels(self, code):
        import quad
        line = quad.register_state({"xpq": code}, 1.8)
        return dict(re.findall(r"v\(xqc\.xpq\.(\w+)\)=([\d.]+)", line))

    def test_each_bit_on_its_own_stage(self):
        # 28 is bits 4, 3 and 2, which select stages 1, 2 and 3
        levels = self.levels(28)
        self.assertEqual([levels[f"sel{stage}"] for stage in range(1, 6)], ["1.8", "1.8", "1.8", "0", "0"])
        self.assertEqual((levels["q0_4"], levels["a1_4"], levels["q0_3"]), ("0", "0", "1.8"))
        levels = self.levels(3)
        self.assertEqual([levels[f"sel{stage}"] for stage in range(1, 6)], ["0", "0", "0", "1.8", "1.8"])
        self.assertEqual((levels["h1_0"], levels["a5_0"], levels["f4_0"]), ("1.8", "0", "0"))

    def test_every_node_once(self):
        import quad
        line = quad.register_state({"xpi": 3}, 1.8)
        nodes = re.findall(r"v\((\S+)\)=", line)
        self.assertEqual(len(nodes), len(set(nodes)))
        self.assertEqual(len(nodes), sum(len((a + " " + b).split()) for a, b in quad.REGISTER_NODES.values()))


if __name__ == "__main__":
    unittest.main()
