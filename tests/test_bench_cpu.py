import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_cpu  # noqa: E402


class BenchCpu(unittest.TestCase):
    def write(self, root, bench, point, text):
        folder = Path(root) / bench / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)

    def test_sums_each_bench_over_its_points(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "loop", "tt", "power_mw = 42\ncpu_s = 120.0\n")
            self.write(root, "loop", "ss_hot", "cpu_s = 60\n")
            self.write(root, "osc", "tt_temp_27", "cpu_s = 30.5\n")
            totals, missing = bench_cpu.collect(root)
        self.assertAlmostEqual(totals["loop"], 180.0)
        self.assertAlmostEqual(totals["osc"], 30.5)
        self.assertEqual(missing, {})

    def test_a_run_without_cpu_is_counted_as_missing(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "spur", "tt", "ref_spur_dbc = -90\n")
            self.write(root, "spur", "ff_cold", "cpu_s = nan?\n")
            totals, missing = bench_cpu.collect(root)
        self.assertEqual(totals, {})
        self.assertEqual(missing, {"spur": 2})

    def test_no_folder_fails(self):
        self.assertEqual(bench_cpu.main("/nonexistent/spec"), 1)


if __name__ == "__main__":
    unittest.main()
