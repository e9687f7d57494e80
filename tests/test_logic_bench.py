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


def oscillator(corner="tt", temperature=27.0, vmid=0.8, kvco=200e6, step=25e6, swept=11):
    """Bands falling by step per code from 4.0 GHz at band 11, each a straight line of slope kvco,
    except the swept band, which is 1.2 times as steep above VMID."""
    def band(code, v):
        slope = 1.2 * kvco if code == swept and v > vmid else kvco
        return 4.0e9 - (code - 11) * step + slope * (v - vmid)
    volts = [0.5 + 0.05 * i for i in range(13)]
    return {
        "run": "synthetic", "corner": corner, "vdd": 1.8, "temp": temperature,
        "levels": {"vlo": vmid - 0.25, "vmid": vmid, "vhi": vmid + 0.25},
        "bands": {str(code): [band(code, 0.35), band(code, vmid), band(code, 1.35)] for code in range(32)},
        "sweep": {"band": swept, "vctrl": volts, "f": [band(swept, v) for v in volts]},
    }


def pump(corner="tt"):
    values = {"icp_up_a": 1.5e-4, "icp_down_a": 1.4e-4, "r_ohm": 1e4, "c1_f": 8e-11, "c2_f": 2.5e-12}
    return {"run": "synthetic", "corner": corner,
            "temperatures": {f"{t:g}": dict(values, r_ohm=1e4 + t) for t in make_params.TEMPERATURES}}


INTERPOLATOR = {corner: {"run": "synthetic", "mean_step_ps": 1.0 + index}
                for index, corner in enumerate(make_params.CORNERS)}


class ModelParameters(unittest.TestCase):
    def setUp(self):
        self.voltages = make_params.VCTRL_FIRST + np.arange(make_params.VCTRL_POINTS) * make_params.VCTRL_STEP

    def frequency(self, table, band, v):
        return float(np.interp(v, self.voltages, table[band]))

    def slope(self, table, band, v):
        return (self.frequency(table, band, v + 0.025) - self.frequency(table, band, v - 0.025)) / 0.05

    def test_swept_band_keeps_its_points_and_shape(self):
        table = make_params.band_table(oscillator())
        self.assertAlmostEqual(self.frequency(table, 11, 0.8), 4.0e9, delta=1e3)
        self.assertAlmostEqual(self.frequency(table, 11, 0.35), 4.0e9 - 0.45 * 200e6, delta=1e3)
        self.assertAlmostEqual(self.frequency(table, 11, 1.35), 4.0e9 + 0.55 * 240e6, delta=1e3)
        self.assertAlmostEqual(self.slope(table, 11, 0.6), 200e6, delta=1e5)
        self.assertAlmostEqual(self.slope(table, 11, 1.0), 240e6, delta=1e5)

    def test_other_bands_scale_the_shape_to_their_own_points(self):
        table = make_params.band_table(oscillator())
        self.assertAlmostEqual(self.frequency(table, 12, 0.8), 3.975e9, delta=1e3)
        self.assertAlmostEqual(self.frequency(table, 3, 0.8), 4.2e9, delta=1e3)
        self.assertAlmostEqual(self.frequency(table, 12, 0.35), 3.975e9 - 0.45 * 200e6, delta=1e3)
        self.assertAlmostEqual(self.frequency(table, 12, 1.35), 3.975e9 + 0.55 * 200e6, delta=1e3)
        self.assertAlmostEqual(self.slope(table, 12, 0.6), 200e6, delta=1e5)
        self.assertAlmostEqual(self.slope(table, 12, 1.0), 200e6, delta=1e5)
        self.assertTrue(np.all(np.diff(table, axis=0) < 0), "frequency must fall with the code")

    def test_tables_follow_temperature_in_either_file_order(self):
        files = [oscillator(temperature=t, vmid=0.8 + t * 1e-4) for t in make_params.TEMPERATURES]
        forward = make_params.corner_text(0, "tt", files, pump(), INTERPOLATOR)
        backward = make_params.corner_text(0, "tt", files[::-1], pump(), INTERPOLATOR)
        self.assertEqual(forward, backward)
        text = "\n".join(forward)
        self.assertIn("table_temperature[0] = -40;", text)
        self.assertIn("table_temperature[2] = 125;", text)
        self.assertIn("r_filter_table[0] = 9960;", text)
        self.assertIn("vmid = 0.8027;", text)
        self.assertIn("pi_step_ps = 1;", text)
        hot = make_params.corner_text(1, "ss_hot", [oscillator("ss_hot", t, 0.8 + t * 1e-4)
                                                     for t in make_params.TEMPERATURES],
                                      pump("ss_hot"), INTERPOLATOR)
        self.assertIn("vmid = 0.8125;", "\n".join(hot))
        self.assertIn("corner_temperature = 125;", "\n".join(hot))

    def test_garbled_or_missing_figures_fail(self):
        files = [oscillator(temperature=t) for t in make_params.TEMPERATURES]
        cases = []
        short = json.loads(json.dumps(files))
        short[1]["bands"]["7"] = short[1]["bands"]["7"][:2]
        cases.append((short, pump()))
        falling = json.loads(json.dumps(files))
        falling[0]["sweep"]["f"] = falling[0]["sweep"]["f"][::-1]
        cases.append((falling, pump()))
        swapped = json.loads(json.dumps(files))
        swapped[2]["bands"]["4"], swapped[2]["bands"]["5"] = swapped[2]["bands"]["5"], swapped[2]["bands"]["4"]
        cases.append((swapped, pump()))
        cases.append((files[:2] + [files[1]], pump()))
        cases.append((files, pump("ff_cold")))
        broken = pump()
        del broken["temperatures"]["27"]["c1_f"]
        cases.append((files, broken))
        text = pump()
        text["temperatures"]["125"]["r_ohm"] = "10k"
        cases.append((files, text))
        for oscs, pumps in cases:
            with self.assertRaises(make_params.FigureError):
                make_params.corner_text(0, "tt", oscs, pumps, INTERPOLATOR)

    def test_collect_names_the_run_and_refuses_a_foreign_folder(self):
        with tempfile.TemporaryDirectory() as run, tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(make_params.FigureError):
                make_params.collect(run, folder)
            (Path(run) / "osc_table.json").write_text(json.dumps(oscillator("ss_hot", -40.0)))
            self.assertEqual(make_params.collect(run, folder), "osc_ss_hot_m40.json")
            copied = json.loads((Path(folder) / "osc_ss_hot_m40.json").read_text())
            self.assertEqual(copied["run"], "osc bench (benches/osc/osc.py), ss_hot, -40 C, schematic")
            (Path(run) / "osc_table.json").unlink()
            broken = pump("ff_cold")
            del broken["temperatures"]["-40"]
            (Path(run) / "pump_table.json").write_text(json.dumps(broken))
            with self.assertRaises(make_params.FigureError):
                make_params.collect(run, folder)
            (Path(run) / "pump_table.json").write_text(json.dumps(pump("ff_cold")))
            self.assertEqual(make_params.collect(run, folder), "pump_ff_cold.json")

    def test_committed_include_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "pll_params.svh"
            self.assertEqual(make_params.main(["--out", str(out), "--figures",
                                               str(ROOT / "rtl/models/figures")]), 0)
            self.assertEqual(out.read_text(), (ROOT / "rtl/models/pll_params.svh").read_text())
            self.assertEqual(make_params.main(["--figures", folder, "--out", "/dev/null"]), 1)
            (Path(folder) / "interpolator.json").write_text("{")
            self.assertEqual(make_params.main(["--figures", folder, "--out", "/dev/null"]), 1)


if __name__ == "__main__":
    unittest.main()
