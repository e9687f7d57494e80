import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "ramp")]
import rampfit  # noqa: E402
from spicebench import MeasureError  # noqa: E402

GRID = 0.30 + 0.05 * np.arange(23)


class BandSearch(unittest.TestCase):
    def test_nearest_band_either_order(self):
        self.assertEqual(rampfit.nearest_band([(12, 4.1e9), (20, 3.9e9)], 4.0e9), 16)
        self.assertEqual(rampfit.nearest_band([(20, 3.9e9), (12, 4.1e9)], 4.0e9), 16)
        self.assertEqual(rampfit.nearest_band([(12, 4.1e9), (20, 3.9e9)], 4.075e9), 13)

    def test_nearest_band_refuses_bad_input(self):
        for coarse, target in (([(12, 4.1e9), (20, 3.9e9)], 4.2e9), ([(12, 3.9e9), (20, 4.1e9)], 4.0e9),
                               ([(12, float("nan")), (20, 3.9e9)], 4.0e9), ([(12, 4.1e9)], 4.0e9)):
            with self.assertRaises(MeasureError):
                rampfit.nearest_band(coarse, target)

    def test_next_code_extrapolates_both_ways(self):
        self.assertIsNone(rampfit.next_code([(12, 4.1e9), (20, 3.9e9)], 4.0e9))
        self.assertEqual(rampfit.next_code([(12, 3.974e9), (20, 3.747e9)], 4.0e9), 11)
        self.assertEqual(rampfit.next_code([(20, 4.042e9), (12, 4.200e9)], 4.0e9), 23)
        with self.assertRaises(MeasureError):
            rampfit.next_code([(0, 3.9e9), (8, 3.7e9)], 4.0e9)
        with self.assertRaises(MeasureError):
            rampfit.next_code([(12, 3.9e9), (20, 4.1e9)], 4.0e9)


class BandCurves(unittest.TestCase):
    def test_quadratic_and_tangents(self):
        def truth(v):
            return 4.0e9 + 240e6 * (v - 0.8) - 100e6 * (v - 0.8) ** 2
        points = [(v, truth(v)) for v in (1.05, 0.55, 0.8)]
        fit, curve = rampfit.band_curve(points, GRID)
        self.assertAlmostEqual(fit(0.8), 4.0e9, delta=1.0)
        self.assertAlmostEqual(float(np.interp(0.9, GRID, curve)), truth(0.9), delta=1e3)
        slope_high = 240e6 - 200e6 * 0.25
        self.assertAlmostEqual(float(curve[-1]), truth(1.05) + slope_high * (1.40 - 1.05), delta=1e3)
        slope_low = 240e6 + 200e6 * 0.25
        self.assertAlmostEqual(float(curve[0]), truth(0.55) + slope_low * (0.30 - 0.55), delta=1e3)

    def test_curve_refuses_bad_points(self):
        with self.assertRaises(MeasureError):
            rampfit.band_curve([(0.55, 4.0e9), (0.8, 3.9e9), (1.05, 4.1e9)], GRID)
        with self.assertRaises(MeasureError):
            rampfit.band_curve([(0.55, 4.0e9), (0.8, 4.1e9)], GRID)

    def test_tables_hold_measured_band_and_step(self):
        def band17(v):
            return 4.0e9 + 240e6 * (v - 0.8)
        points = [(17, v, band17(v)) for v in (0.55, 0.8, 1.05)] + [(18, 0.8, band17(0.8) - 23e6)]
        blocks = {"code": 17, "temperatures": {27.0: {"points": points}}}
        table = rampfit.band_tables(blocks, 32, 0.30, 0.05, 23)[27.0]
        index = 10  # 0.80 V
        self.assertAlmostEqual(table[17, index], 4.0e9, delta=10.0)
        self.assertAlmostEqual(table[18, index], 4.0e9 - 23e6, delta=10.0)
        self.assertAlmostEqual(table[16, index], 4.0e9 + 23e6, delta=10.0)
        self.assertAlmostEqual(table[20, index], 4.0e9 - 3 * 23e6, delta=10.0)
        wrong = {"code": 17, "temperatures": {27.0: {"points": points[:3] + [(18, 0.8, band17(0.8) + 23e6)]}}}
        with self.assertRaises(MeasureError):
            rampfit.band_tables(wrong, 32, 0.30, 0.05, 23)


class RampOutput(unittest.TestCase):
    TEXT = "\n".join([
        "lock_time_us = 13.357", "lol_flags = 0", "cycle_slips = 2", "band_step_phase_rad = 0.6478",
        "band_steps = 4", "tracking_steps = 0", "vctrl_min_v = 0.7783", "vctrl_max_v = 1.0426",
        "quad_worst_codes = 1.149", "quad_final_codes = 16 16", "ramp_done = 1"]) + "\n"

    def test_known_figures(self):
        figures = rampfit.ramp_figures(self.TEXT)
        self.assertEqual(figures["cycle_slips"], 2)
        self.assertAlmostEqual(figures["band_step_phase_rad"], 0.6478)
        self.assertEqual(list(figures), list(rampfit.FIGURES))

    def test_unfinished_or_garbled_output_fails(self):
        for text in (self.TEXT.replace("ramp_done = 1", "ramp_done = 0"),
                     self.TEXT.replace("lol_flags = 0\n", ""),
                     self.TEXT + "cycle_slips = 0\n",
                     ""):
            with self.assertRaises(MeasureError):
                rampfit.ramp_figures(text)


if __name__ == "__main__":
    unittest.main()
