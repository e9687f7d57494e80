import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loopmodel  # noqa: E402


class SecondOrderLimit(unittest.TestCase):
    """With C2 far below C1 the loop is the classic second-order one, whose response is known."""

    loop = loopmodel.Loop(icp=100e-6, r=4472.0, c1=80e-12, c2=8e-15, kvco=200e6, n=32, fref=125e6)

    def test_matches_the_closed_form(self):
        wn = math.sqrt(self.loop.kvco * self.loop.icp / (self.loop.n * self.loop.c1))
        zeta = self.loop.kvco * self.loop.icp * self.loop.r / self.loop.n / (2 * wn)
        self.assertAlmostEqual(zeta, 0.5, delta=0.01)
        wd = wn * math.sqrt(1 - zeta ** 2)
        times, errors = loopmodel.error_response(self.loop, 1e-9, 0.0, 10e-9, 400)
        expected = 1e-9 * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
        late = times > 20e-9
        self.assertLess(float(np.max(np.abs(errors[late] - expected[late]))), 0.01e-9)

    def test_late_feedback_is_pulled_in(self):
        _, errors = loopmodel.error_response(self.loop, 1e-9, 0.0, 10e-9, 20)
        self.assertLess(errors[5], 1e-9)
        _, errors = loopmodel.error_response(self.loop, -1e-9, 0.0, 10e-9, 20)
        self.assertGreater(errors[5], -1e-9)

    def test_high_vctrl_makes_feedback_early(self):
        _, errors = loopmodel.error_response(self.loop, 0.0, 0.05, 1e-9, 20)
        self.assertLess(errors[10], 0.0)

    def test_no_gain_holds_the_error(self):
        still = loopmodel.Loop(icp=100e-6, r=1e4, c1=80e-12, c2=2.5e-12, kvco=0.0, n=32, fref=125e6)
        _, errors = loopmodel.error_response(still, 0.5e-9, 0.0, 10e-9, 100)
        self.assertTrue(np.allclose(errors, 0.5e-9))


class Exponential(unittest.TestCase):
    def test_rotation(self):
        matrix = np.array([[0.0, -3.0], [3.0, 0.0]])
        expected = np.array([[math.cos(3), -math.sin(3)], [math.sin(3), math.cos(3)]])
        self.assertTrue(np.allclose(loopmodel.expm(matrix), expected, atol=1e-12))


if __name__ == "__main__":
    unittest.main()
