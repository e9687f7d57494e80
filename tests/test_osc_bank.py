import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches" / "osc"),
                str(Path(__file__).resolve().parents[1] / "benches")]
import bank  # noqa: E402
from spicebench import MeasureError  # noqa: E402


def linear_bank(top=4.40e9, step=25e6, tuning=100e6):
    """Band k spans top - k step - tuning to top - k step."""
    return {code: (top - code * step - tuning, top - code * step) for code in range(32)}


class Oscillation(unittest.TestCase):
    def test_known_frequency_and_amplitude(self):
        time = np.arange(0, 3e-9, 5e-12)
        wave = 1.1 * np.sin(2 * math.pi * 3.95e9 * time + 0.4)
        found = bank.oscillation(time, wave, 1.4e-9, 4)
        self.assertAlmostEqual(found["f"] / 1e6, 3950, delta=0.5)
        self.assertAlmostEqual(found["amplitude"], 1.1, delta=0.01)

    def test_half_frequency_is_not_taken(self):
        time = np.arange(0, 3e-9, 5e-12)
        wave = np.sin(2 * math.pi * 4e9 * time) + 0.2 * np.sin(2 * math.pi * 2e9 * time)
        self.assertAlmostEqual(bank.oscillation(time, wave, 1.4e-9, 4)["f"] / 1e9, 4.0, delta=0.01)

    def test_dead_tank_fails(self):
        time = np.arange(0, 3e-9, 5e-12)
        with self.assertRaises(MeasureError):
            bank.oscillation(time, 1e-3 * np.exp(-time / 1e-10), 1.4e-9, 4)

    def test_garbled_wave_fails(self):
        time = np.arange(0, 3e-9, 5e-12)
        wave = np.sin(2 * math.pi * 4e9 * time)
        wave[300] = np.nan
        with self.assertRaises(MeasureError):
            bank.oscillation(time, wave, 1.4e-9, 4)
        with self.assertRaises(MeasureError):
            bank.oscillation(time[:-1], wave[1:] * 0 + 1, 1.4e-9, 4)


class Coverage(unittest.TestCase):
    def test_edges_and_overlap_of_a_known_table(self):
        found = bank.coverage(linear_bank())
        self.assertAlmostEqual(found["f_max"] / 1e9, 4.40)
        self.assertAlmostEqual(found["f_min"] / 1e9, 4.40 - 31 * 0.025 - 0.1)
        self.assertAlmostEqual(found["overlap_min"] / 1e6, 75.0)

    def test_gap_gives_negative_overlap(self):
        table = linear_bank()
        table[13] = (table[13][0] - 80e6, table[13][1] - 80e6)
        found = bank.coverage(table)
        self.assertAlmostEqual(found["overlap_min"] / 1e6, -5.0)
        self.assertEqual(found["overlap_code"], 12)

    def test_worst_overlap_in_either_order(self):
        for first, second in ((3, 20), (20, 3)):
            table = linear_bank()
            table[first] = (table[first][0] + 60e6, table[first][1])      # 15 MHz overlap below it
            table[second] = (table[second][0] + 30e6, table[second][1])   # 45 MHz overlap below it
            found = bank.coverage(table)
            self.assertAlmostEqual(found["overlap_min"] / 1e6, 15.0)
            self.assertEqual(found["overlap_code"], first)

    def test_lowest_and_highest_picked_anywhere(self):
        table = linear_bank()
        table[5] = (3.0e9, table[5][1])
        table[30] = (table[30][0], 4.6e9)
        found = bank.coverage(table)
        self.assertEqual(found["f_min"], 3.0e9)
        self.assertEqual(found["f_max"], 4.6e9)

    def test_garbled_tables_fail(self):
        table = linear_bank()
        del table[7]
        for bad in (table, {**linear_bank(), 4: (float("nan"), 4e9)}, {**linear_bank(), 4: (4.1e9, 4.0e9)},
                    {**linear_bank(), 4: (4.1e9,)}, [], {**linear_bank(), 32: (4e9, 4.1e9)}):
            with self.assertRaises(MeasureError):
                bank.coverage(bad)


class Steps(unittest.TestCase):
    def test_tuning_in_steps(self):
        table = linear_bank()
        middle = {code: (low + high) / 2 for code, (low, high) in table.items()}
        ratio, _ = bank.tuning_in_steps(table, middle)
        self.assertAlmostEqual(ratio, 4.0)

    def test_smallest_ratio_in_either_order(self):
        for narrow, wide in ((2, 25), (25, 2)):
            table = linear_bank()
            table[narrow] = (table[narrow][0] + 50e6, table[narrow][1])
            table[wide] = (table[wide][0] + 25e6, table[wide][1])
            middle = {code: (low + high) / 2 for code, (low, high) in linear_bank().items()}
            ratio, code = bank.tuning_in_steps(table, middle)
            self.assertAlmostEqual(ratio, 2.0)
            self.assertEqual(code, narrow)

    def test_non_monotonic_bank_fails(self):
        table = linear_bank()
        middle = {code: (low + high) / 2 for code, (low, high) in table.items()}
        middle[9] = middle[8] + 1e6
        with self.assertRaises(MeasureError):
            bank.tuning_in_steps(table, middle)

    def test_nearest_band(self):
        middle = {code: 4.4e9 - 25e6 * code for code in range(32)}
        self.assertEqual(bank.nearest_band(middle, 4.0e9), 16)
        self.assertEqual(bank.nearest_band(middle, 4.013e9), 15)
        with self.assertRaises(MeasureError):
            bank.nearest_band({}, 4.0e9)


class Slopes(unittest.TestCase):
    def test_slope_of_a_known_curve(self):
        volts = np.arange(0.5, 1.101, 0.05)
        freqs = 3.9e9 + 200e6 * volts + 100e6 * (volts - 0.8) ** 2
        self.assertAlmostEqual(bank.slope_at(volts, freqs, 0.8) / 1e6, 200.0, delta=0.01)
        self.assertAlmostEqual(bank.slope_at(volts, freqs, 0.55) / 1e6, 200 - 50, delta=0.01)
        local = bank.slopes(volts, freqs) / 1e6
        self.assertAlmostEqual(local[0], 200 + 100 * (0.5 + 0.55 - 1.6), delta=0.01)

    def test_falling_curve_keeps_its_sign(self):
        volts = np.arange(0.5, 1.101, 0.05)
        self.assertLess(bank.slope_at(volts, 4e9 - 1e8 * volts, 0.8), 0)

    def test_sweep_that_misses_the_point_fails(self):
        volts = np.arange(0.5, 1.101, 0.05)
        with self.assertRaises(MeasureError):
            bank.slope_at(volts, 4e9 + 2e8 * volts, 1.1)
        with self.assertRaises(MeasureError):
            bank.slopes(volts[::-1], 4e9 + 2e8 * volts)


class WellCharge(unittest.TestCase):
    def test_known_charge_through_ripple(self):
        time = np.linspace(0, 9e-9, 9001)
        period = 250e-12
        # 20 fC delivered over 0.5 ns, with a large current ripple at twice the tank frequency
        current = 20e-15 / 0.5e-9 * ((time > 3e-9) & (time < 3.5e-9)) + 1e-3 * np.sin(4 * math.pi * time / period)
        charge = bank.well_charge(time, current, 3e-9, 9e-9, 4 * period)
        self.assertAlmostEqual(charge * 1e15, 20.0, delta=0.3)

    def test_sign_follows_the_current(self):
        time = np.linspace(0, 9e-9, 9001)
        current = -10e-15 / 1e-9 * ((time > 4e-9) & (time < 5e-9))
        self.assertAlmostEqual(bank.well_charge(time, current, 3e-9, 9e-9, 1e-9) * 1e15, -10.0, delta=0.1)

    def test_windows_outside_the_run_fail(self):
        time = np.linspace(0, 9e-9, 9001)
        with self.assertRaises(MeasureError):
            bank.well_charge(time, 0 * time, 0.5e-9, 9e-9, 1e-9)
        with self.assertRaises(MeasureError):
            bank.well_charge(time, 0 * time, 3e-9, 10e-9, 1e-9)


if __name__ == "__main__":
    unittest.main()
