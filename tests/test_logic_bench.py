import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "rtl" / "models"))
import make_params  # noqa: E402
import results  # noqa: E402

NAMES = ["search_corner0_phase0.0", "lock_from_reset", "override_5mhz_off_flags"]


def bench_text(verdicts, checks=None, failures=None):
    lines = [f"check {name}: {'pass' if ok else 'FAIL'} (detail {index})"
             for index, (name, ok) in enumerate(zip(NAMES, verdicts))]
    lines.append("lock_time_us = 12.813")
    lines.append(f"checks = {len(verdicts) if checks is None else checks}")
    lines.append(f"failures = {verdicts.count(False) if failures is None else failures}")
    return "\n".join(lines) + "\n"


class LogicResults(unittest.TestCase):
    def test_all_pass(self):
        checks, failed, figures = results.read_checks(bench_text([True, True, True]), NAMES)
        self.assertEqual(failed, [])
        self.assertEqual(len(checks), 3)
        self.assertAlmostEqual(figures["lock_time_us"], 12.813)

    def test_failed_check_is_named_in_either_position(self):
        _, failed, _ = results.read_checks(bench_text([True, False, True]), NAMES)
        self.assertEqual(failed, ["lock_from_reset"])
        _, failed, _ = results.read_checks(bench_text([False, True, True]), NAMES)
        self.assertEqual(failed, ["search_corner0_phase0.0"])

    def test_missing_or_extra_check_fails(self):
        with self.assertRaises(results.ResultError):
            results.read_checks(bench_text([True, True]), NAMES)
        with self.assertRaises(results.ResultError):
            results.read_checks(bench_text([True, True, True]), NAMES[:2])

    def test_unfinished_or_inconsistent_output_fails(self):
        text = bench_text([True, True, True])
        with self.assertRaises(results.ResultError):
            results.read_checks(text.replace("failures = 0\n", ""), NAMES)
        with self.assertRaises(results.ResultError):
            results.read_checks(bench_text([True, False, True], failures=0), NAMES)
        with self.assertRaises(results.ResultError):
            results.read_checks(text + "check lock_from_reset: pass (again)\n", NAMES)

    def test_reset_count(self):
        self.assertEqual(results.read_reset("reset_state = 8\nunknown_outputs = 0\n"), 0)
        self.assertEqual(results.read_reset("unknown_outputs = 7\n"), 7)
        for text in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n",
                     "unknown_outputs = 1.5\n"):
            with self.assertRaises(results.ResultError):
                results.read_reset(text)


class ModelParameters(unittest.TestCase):
    def setUp(self):
        self.figures = json.loads((ROOT / "rtl/models/first_cut_figures.json").read_text())
        self.voltages = make_params.VCTRL_FIRST + np.arange(make_params.VCTRL_POINTS) * make_params.VCTRL_STEP

    def frequency(self, table, band, v):
        return float(np.interp(v, self.voltages, table[band]))

    def test_table_holds_the_recorded_points(self):
        table = make_params.band_table(self.figures)
        self.assertAlmostEqual(self.frequency(table, 16, 0.8), 4.032e9, delta=1e6)
        self.assertAlmostEqual(self.frequency(table, 17, 0.8), 4.008e9, delta=1e6)
        self.assertAlmostEqual(self.frequency(table, 16, 0.35), 3.943e9, delta=2e6)
        self.assertAlmostEqual(self.frequency(table, 16, 1.35), 4.121e9, delta=2e6)
        self.assertAlmostEqual(self.frequency(table, 31, 0.8), 3.700e9, delta=1e6)
        slope = (self.frequency(table, 16, 0.825) - self.frequency(table, 16, 0.775)) / 0.05
        self.assertAlmostEqual(slope, 241e6, delta=15e6)
        self.assertTrue(np.all(np.diff(table, axis=1) > 0), "frequency must rise with VCTRL")
        self.assertTrue(np.all(np.diff(table, axis=0) < 0), "frequency must fall with the code")

    def test_corner_map_holds_its_band_ends(self):
        table = make_params.band_table(self.figures)
        mapped = make_params.corner_map(self.figures, "ss_hot", table)
        self.assertAlmostEqual(self.frequency(mapped, 31, 0.35), 3.597e9, delta=1e5)
        self.assertAlmostEqual(self.frequency(mapped, 0, 1.35), 4.484e9, delta=1e5)

    def test_temperature_coefficient(self):
        expected = (3.99558 - 4.00757) / 165 / 4.002
        self.assertAlmostEqual(make_params.temperature_coefficient(self.figures), expected,
                               delta=abs(expected) * 0.05)
        swapped = json.loads(json.dumps(self.figures))
        swapped["oscillator_temperature_tt"]["ghz_at_0v8"] = {"-40": 3.99558, "27": 4.00296, "125": 4.00757}
        self.assertGreater(make_params.temperature_coefficient(swapped), 0)

    def test_missing_figure_fails(self):
        broken = json.loads(json.dumps(self.figures))
        del broken["pump_and_filter_tt"]["c1_f"]
        with self.assertRaises(make_params.FigureError):
            make_params.render(broken)
        broken = json.loads(json.dumps(self.figures))
        broken["oscillator_tt"]["ghz_at_0v35"] = [4.345]
        with self.assertRaises(make_params.FigureError):
            make_params.band_table(broken)

    def test_committed_include_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "pll_params.svh"
            self.assertEqual(make_params.main(["--out", str(out), "--figures",
                                               str(ROOT / "rtl/models/first_cut_figures.json")]), 0)
            self.assertEqual(out.read_text(), (ROOT / "rtl/models/pll_params.svh").read_text())
        self.assertEqual(make_params.main(["--figures", "missing/figures.json", "--out", "/dev/null"]), 1)


if __name__ == "__main__":
    unittest.main()
