import dataclasses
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


def second_order(loop):
    """Natural frequency (rad/s) and damping of the loop with C2 and the delay left out."""
    wn = math.sqrt(loop.kvco * loop.icp / (loop.n * loop.c1))
    return wn, loop.kvco * loop.icp * loop.r / loop.n / (2 * wn)


def closed_form_bandwidth(loop):
    wn, zeta = second_order(loop)
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)


def closed_form_peaking(loop):
    wn, zeta = second_order(loop)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    return 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))


class SecondOrderFrequencyDomain(unittest.TestCase):
    """A type-2 loop with C2 near zero has a known bandwidth and peaking."""

    loop = loopmodel.Loop(icp=100e-6, r=4472.0, c1=80e-12, c2=8e-15, kvco=200e6, n=32, fref=125e6)

    def test_bandwidth_and_peaking(self):
        self.assertAlmostEqual(loopmodel.bandwidth(self.loop) / closed_form_bandwidth(self.loop), 1, delta=0.002)
        self.assertAlmostEqual(loopmodel.peaking_db(self.loop), closed_form_peaking(self.loop), delta=0.01)
        self.assertAlmostEqual(closed_form_peaking(self.loop), 3.33, delta=0.02)

    def test_double_kvco_and_icp_are_seen(self):
        nominal = loopmodel.bandwidth(self.loop)
        for field in ("kvco", "icp"):
            doubled = dataclasses.replace(self.loop, **{field: 2 * getattr(self.loop, field)})
            self.assertAlmostEqual(loopmodel.bandwidth(doubled) / closed_form_bandwidth(doubled), 1, delta=0.002)
            self.assertGreater(loopmodel.bandwidth(doubled) / nominal, 1.5)
            self.assertLess(loopmodel.peaking_db(doubled), loopmodel.peaking_db(self.loop) - 1)

    def test_crossover_of_the_plan(self):
        plan = loopmodel.Loop(icp=150e-6, r=10e3, c1=80e-12, c2=2.5e-12, kvco=200e6, n=32, fref=125e6)
        frequency, margin = loopmodel.crossover(plan)
        self.assertAlmostEqual(frequency / 1e6, 1.43, delta=0.05)
        self.assertAlmostEqual(margin, 70, delta=2)

    def test_delay_costs_phase(self):
        late = dataclasses.replace(self.loop, delay=20e-9)
        self.assertGreater(loopmodel.peaking_db(late), loopmodel.peaking_db(self.loop) + 0.2)

    def test_bad_parameters_fail(self):
        for field, value in (("kvco", 0.0), ("icp", -1e-6), ("c1", float("nan")), ("delay", -1e-9)):
            with self.assertRaises(ValueError):
                loopmodel.bandwidth(dataclasses.replace(self.loop, **{field: value}))


class NoiseShaping(unittest.TestCase):
    loop = loopmodel.Loop(icp=150e-6, r=10e3, c1=80e-12, c2=2.5e-12, kvco=200e6, n=32, fref=125e6)

    def test_flat_spectrum(self):
        freqs = np.logspace(3, 9, 61)
        self.assertAlmostEqual(loopmodel.integrate(freqs, np.full(61, 2e-30), 1e4, 1e8) / (2e-30 * (1e8 - 1e4)), 1,
                               delta=1e-3)

    def test_falling_spectrum(self):
        freqs = np.logspace(3, 9, 61)
        psd = 1e-20 * (1e6 / freqs) ** 2
        expected = 1e-20 * 1e12 * (1 / 1e4 - 1 / 1e8)
        self.assertAlmostEqual(loopmodel.integrate(freqs, psd, 1e4, 1e8) / expected, 1, delta=1e-3)

    def test_reference_passes_in_band_and_oscillator_above(self):
        low, high = np.array([1e4]), np.array([1e8])
        self.assertAlmostEqual(loopmodel.reference_time(self.loop, low, [1.0])[0], 1, delta=0.01)
        self.assertLess(loopmodel.reference_time(self.loop, high, [1.0])[0], 1e-3)
        fvco = 32 * 125e6
        self.assertLess(loopmodel.oscillator_phase(self.loop, low, [1.0])[0] * (2 * math.pi * fvco) ** 2, 1e-3)
        self.assertAlmostEqual(loopmodel.oscillator_phase(self.loop, high, [1.0])[0] * (2 * math.pi * fvco) ** 2, 1,
                               delta=0.01)

    def test_pump_current_in_band(self):
        # 1 uA of offset current is a static error of 1 uA / Icp of a reference period
        shaped = loopmodel.pump_current(self.loop, np.array([1e3]), [1e-12])[0]
        self.assertAlmostEqual(math.sqrt(shaped) / (1e-6 / 150e-6 / 125e6), 1, delta=0.01)

    def test_control_voltage_above_the_loop(self):
        # 1 uV/rtHz on VCTRL moves the phase by Kvco/f rad/rtHz, one oscillator period per 2 pi rad
        freqs = np.array([200e6])
        shaped = loopmodel.control_voltage(self.loop, freqs, [1e-12])[0]
        phase = 200e6 / 200e6 * 1e-6
        self.assertAlmostEqual(math.sqrt(shaped) / (phase / (2 * math.pi * 4e9)), 1, delta=0.02)
        self.assertLess(loopmodel.control_voltage(self.loop, np.array([1e3]), [1e-12])[0], shaped)

    def test_garbled_spectrum_fails(self):
        freqs = np.logspace(3, 9, 61)
        for bad in (np.full(61, np.nan), -np.ones(61), np.ones(60)):
            with self.assertRaises(ValueError):
                loopmodel.integrate(freqs, bad, 1e4, 1e8)
        with self.assertRaises(ValueError):
            loopmodel.integrate(np.logspace(5, 9, 41), np.ones(41), 1e4, 1e8)


class WindowSlopes(unittest.TestCase):
    volts = np.linspace(0.5, 1.1, 13)

    def test_extremes_in_both_orders(self):
        steep = 4e9 + 250e6 * (self.volts - 0.8)
        curved = 4e9 + 200e6 * (self.volts - 0.8) - 80e6 * (self.volts - 0.8) ** 2
        for sweeps in ([(self.volts, steep), (self.volts, curved)], [(self.volts, curved), (self.volts, steep)]):
            low, high = loopmodel.window_extremes(sweeps, 0.55, 1.05)
            self.assertAlmostEqual(low / 1e6, 200 - 160 * 0.25, delta=0.5)
            self.assertAlmostEqual(high / 1e6, 250, delta=0.5)

    def test_window_ends_count(self):
        curve = 4e9 + 200e6 * (self.volts - 0.8) + 300e6 * (self.volts - 0.8) ** 2
        low, high = loopmodel.window_extremes([(self.volts, curve)], 0.6, 1.0)
        self.assertAlmostEqual(low / 1e6, 200 - 600 * 0.2, delta=0.5)
        self.assertAlmostEqual(high / 1e6, 200 + 600 * 0.2, delta=0.5)

    def test_garbled_sweeps_fail(self):
        with self.assertRaises(ValueError):
            loopmodel.window_extremes([(self.volts[::-1], self.volts)], 0.55, 1.05)
        with self.assertRaises(ValueError):
            loopmodel.window_extremes([(self.volts, 4e9 - 1e8 * self.volts)], 0.55, 1.05)
        with self.assertRaises(ValueError):
            loopmodel.window_extremes([(self.volts, self.volts * np.nan)], 0.55, 1.05)
        with self.assertRaises(ValueError):
            loopmodel.window_extremes([(self.volts, 4e9 + 1e8 * self.volts)], 1.5, 1.7)


class Exponential(unittest.TestCase):
    def test_rotation(self):
        matrix = np.array([[0.0, -3.0], [3.0, 0.0]])
        expected = np.array([[math.cos(3), -math.sin(3)], [math.sin(3), math.cos(3)]])
        self.assertTrue(np.allclose(loopmodel.expm(matrix), expected, atol=1e-12))


if __name__ == "__main__":
    unittest.main()
