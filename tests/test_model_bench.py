import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches" / "loop"), str(ROOT / "benches"),
                str(ROOT / "model")]
import model  # noqa: E402
from spicebench import BenchError  # noqa: E402


class Threshold(unittest.TestCase):
    def square(self, duty, low=0.0, high=1.8):
        phase = np.arange(2000) / 100 % 1.0
        return np.where(phase < duty, high, low)

    def test_halfway_at_either_duty(self):
        self.assertAlmostEqual(model.midpoint(self.square(0.51)), 0.9)
        self.assertAlmostEqual(model.midpoint(self.square(0.49)), 0.9)

    def test_follows_the_rails(self):
        self.assertAlmostEqual(model.midpoint(self.square(0.5, 0.2, 1.6)), 0.9)
        self.assertAlmostEqual(model.midpoint(self.square(0.5, 0.0, 0.9)), 0.45)

    def test_flat_signal_fails(self):
        with self.assertRaises(BenchError):
            model.midpoint(np.full(100, 1.8))


if __name__ == "__main__":
    unittest.main()
