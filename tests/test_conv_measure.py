import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "conv"))
import conv  # noqa: E402
import conv_measure as measure  # noqa: E402

PS = 1e-12
PERIOD = 500 * PS


def clock(duty, periods=10, start=100 * PS, edge=30 * PS, step=1 * PS, high=1.8):
    """A trapezoid clock of the given duty (percent at mid-swing), sampled every step."""
    points, values = [0.0], [0.0]
    for index in range(periods):
        rise = start + index * PERIOD
        fall = rise + duty / 100 * PERIOD
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    time = np.arange(0, start + periods * PERIOD, step)
    return time, np.interp(time, points, values)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_not_swapped(self):
        time = np.linspace(0, 8e-9, 8001)
        ramp = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9, 4.2e-9, 8e-9], [0, 0, 1.8, 1.8, 0, 0])
        rising, falling = measure.crossings(time, ramp, 0.9, 0.3)
        self.assertAlmostEqual(float(rising[0]), 1.05e-9, delta=1e-14)
        self.assertAlmostEqual(float(falling[0]), 4.1e-9, delta=1e-14)

    def test_ringing_at_the_threshold_gives_one_edge(self):
        time = np.arange(0, 400) * PS
        value = np.interp(time, [0, 100 * PS, 110 * PS, 120 * PS, 130 * PS, 200 * PS],
                          [0, 0.95, 0.85, 0.95, 1.8, 1.8])
        rising, falling = measure.crossings(time, value, 0.9, 0.3)
        self.assertEqual((rising.size, falling.size), (1, 0))
        self.assertAlmostEqual(float(rising[0]), 115 * PS, delta=0.01 * PS)

    def test_garbled_input_fails(self):
        for time, value, band in (([0, 1, 2], [0, float("nan"), 1], 0.1), ([0, 1], [0, 1, 2], 0.1),
                                  ([0, 1, 1], [0, 1, 0], 0.1), ([0, 1, 2], [0, 1, 0], 0)):
            with self.assertRaises(measure.MeasureError):
                measure.crossings(time, value, 0.5, band)


class DutyCycle(unittest.TestCase):
    def test_known_duty(self):
        for duty in (50.0, 48.3, 51.7):
            time, value = clock(duty)
            found = measure.duty_cycle(time, value, 0.9, 0.36, 0, 6, PERIOD)
            self.assertAlmostEqual(found, duty, delta=0.01)

    def test_inverted_clock_reads_the_complement(self):
        time, value = clock(46.0)
        found = measure.duty_cycle(time, 1.8 - value, 0.9, 0.36, 0, 6, PERIOD)
        self.assertAlmostEqual(found, 54.0, delta=0.01)

    def test_start_skips_early_cycles(self):
        time, late = clock(52.0, periods=12)
        _, early = clock(40.0, periods=12)
        start = 100 * PS + 4 * PERIOD - 50 * PS
        value = np.where(time < start, early, late)
        found = measure.duty_cycle(time, value, 0.9, 0.36, start, 6, PERIOD)
        self.assertAlmostEqual(found, 52.0, delta=0.01)

    def test_wrong_frequency_fails(self):
        time, value = clock(50.0)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, value, 0.9, 0.36, 0, 6, PERIOD / 2)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, value, 0.9, 0.36, 0, 6, 2 * PERIOD)

    def test_too_few_cycles_fails(self):
        time, value = clock(50.0, periods=4)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, value, 0.9, 0.36, 0, 6, PERIOD)

    def test_stuck_output_fails(self):
        time = np.arange(0, 5e-9, PS)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, np.full(time.size, 1.8), 0.9, 0.36, 0, 6, PERIOD)


class Worst(unittest.TestCase):
    def test_farthest_from_half_in_both_orders(self):
        self.assertEqual(measure.farthest_from_half({"i": 48.6, "q": 50.9}), ("i", 48.6))
        self.assertEqual(measure.farthest_from_half({"q": 50.9, "i": 48.6}), ("i", 48.6))
        self.assertEqual(measure.farthest_from_half({"i": 49.6, "q": 51.2}), ("q", 51.2))
        self.assertEqual(measure.farthest_from_half({"q": 51.2, "i": 49.6}), ("q", 51.2))

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.farthest_from_half({})


class Average(unittest.TestCase):
    def test_known_average_and_window(self):
        time = np.linspace(0, 1e-9, 1001)
        value = np.where(time < 0.5e-9, 1e-3, 3e-3)
        self.assertAlmostEqual(measure.average(time, value, 0.5e-9, 1e-9), 3e-3, delta=1e-5)
        self.assertAlmostEqual(measure.average(time, value, 0, 1e-9), 2e-3, delta=1e-5)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, value, 0.5e-9, 2e-9)


class Table(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "edges.txt"
        path.write_text(text)
        return path

    def test_table_reads_named_columns(self):
        path = self.write("time v(ci2g)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
        table = measure.read_table(path, ["v(ci2g)"])
        np.testing.assert_allclose(table["v(ci2g)"], [0.1, 0.2, 0.3])

    def test_garbled_table_fails(self):
        for text in ("time v(ci2g)\n0 0.1\n1e-12 x\n2e-12 0.3\n", "time v(ci2g)\n0 0.1 0.2\n1e-12 0.2\n",
                     "time v(cq2g)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n", "time v(ci2g)\n0 0.1\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_table(self.write(text), ["v(ci2g)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(Path(tempfile.mkdtemp()) / "missing.txt", ["v(ci2g)"])



NETLIST = """.subckt phaseinterp VDD VSS CLKIN S4 CLKOUT
XMPin1 clkin_b CLKIN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ mult=1 m=1
XMNin1 clkin_b CLKIN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
XMPin2 in1 clkin_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 mult=1 m=1
XMNA1 mid1 in1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 mult=1 m=1
CW1 clkin_b VSS 3f
.ends
"""


class InterpolatorInput(unittest.TestCase):
    def test_two_levels_from_clkin(self):
        text = conv.interpolator_input(NETLIST)
        names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(names, ["XMPin1", "XMNin1", "XMPin2"])
        self.assertIn("mult=1 m=1", text.splitlines()[1])

    def test_missing_cell_or_input_fails(self):
        with self.assertRaises(conv.BenchError):
            conv.interpolator_input(NETLIST.replace("phaseinterp", "other"))
        with self.assertRaises(conv.BenchError):
            conv.interpolator_input(NETLIST.replace(" CLKIN VDD", " CLKX VDD").replace(" CLKIN VSS", " CLKX VSS"))


if __name__ == "__main__":
    unittest.main()
