import math  # noqa: F401, used by the evaluated expressions
import re
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import loop  # noqa: E402

NETLIST = """
.subckt chargepump VDD VSS UP UPB DN DNB ICP_REF EN VCTRL VBUF
XMPSW VCTRL UPB SUP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8
XMNSW VCTRL DN SDN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3
XMREV SRC DN VCTRL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3
XMBUF FP2 VCTRL TN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
.ends
.subckt loopfilter VDD VSS VCTRL PRESET VMID
XR1 hold VCTRL VSS sky130_fd_pr__res_high_po W=1.41 L=42.215 mult=1 m=1
XC1 hold VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=64 m=64
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=2 m=2
.ends
.subckt lcvco VDD VSS VCTRL B4 B3 B2 B1 B0 ITAIL_REF OUTP OUTN CT
XMPAIRP OUTP OUTN LIFT VSS sky130_fd_pr__nfet_01v8 L=0.25 W=5
+ nf=1 m=112
XMPAIRN OUTN OUTP LIFT VSS sky130_fd_pr__nfet_01v8 L=0.25 W=5 nf=1 m=112
.ends
.subckt coil_pi P N CT VSS
L1 P TURN_P 0.5n m=1
R1 TURN_P CT 1.2565 m=1
L2 N TURN_N 0.5n m=1
R2 CT TURN_N 1.2565 m=1
C1 P VSS 50f m=1
C2 N VSS 50f m=1
.ends
"""


class Netlist(unittest.TestCase):
    def test_pump_output_signs(self):
        found = dict(loop.pump_outputs(NETLIST))
        self.assertEqual(found["@m.xdut.xcp.xmpsw.msky130_fd_pr__pfet_01v8[id]"], 1)
        self.assertEqual(found["@m.xdut.xcp.xmnsw.msky130_fd_pr__nfet_01v8[id]"], -1)
        self.assertEqual(found["@m.xdut.xcp.xmrev.msky130_fd_pr__nfet_01v8[id]"], 1)
        self.assertEqual(len(found), 3)

    def test_filter_node_and_pair(self):
        self.assertEqual(loop.filter_node(NETLIST), "hold")
        self.assertEqual(loop.filter_resistors(NETLIST), ["xr1"])
        self.assertEqual(loop.pair_devices(NETLIST), ["xmpairp"])

    def test_coil_series_values(self):
        inductance, resistance = loop.coil_values(NETLIST)
        self.assertAlmostEqual(inductance, 1e-9)
        self.assertAlmostEqual(resistance, 2.513)

    def test_coil_damping_alters_both_series_resistors(self):
        self.assertEqual(loop.coil_damping(NETLIST).splitlines(),
                         ["alter @r.xdut.xcoil.r1[resistance] = 25", "alter @r.xdut.xcoil.r2[resistance] = 25"])
        with self.assertRaises(loop.BenchError):
            loop.coil_damping(NETLIST.replace("R1 TURN_P CT", "C9 TURN_P CT").replace("R2 CT TURN_N", "C8 CT TURN_N"))

    def test_coil_current_signs(self):
        self.assertEqual(loop.coil_signs(NETLIST), {"l1": 1, "l2": -1})
        swapped = NETLIST.replace("L1 P TURN_P", "L1 TURN_P P").replace("L2 N TURN_N", "L2 TURN_N N")
        self.assertEqual(loop.coil_signs(swapped), {"l1": -1, "l2": 1})
        with self.assertRaises(loop.BenchError):
            loop.coil_signs(NETLIST.replace("L1 P TURN_P", "L1 MID TURN_P"))

    def test_missing_parts_fail(self):
        with self.assertRaises(loop.BenchError):
            loop.pump_outputs(NETLIST.replace("VCTRL UPB", "OUT UPB").replace("VCTRL DN", "OUT DN").replace("DN VCTRL", "DN OUT"))
        with self.assertRaises(loop.BenchError):
            loop.subckt(NETLIST, "pfd")
        with self.assertRaises(loop.BenchError):
            loop.spice_number("fast")

    def test_numbers(self):
        self.assertAlmostEqual(loop.spice_number("0.5n"), 0.5e-9)
        self.assertAlmostEqual(loop.spice_number("10f"), 10e-15)
        self.assertAlmostEqual(loop.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(loop.spice_number("1.2565"), 1.2565)


class Snapshot(unittest.TestCase):
    LOG = ("Doing analysis at TEMP = -40.0\nInitial Transient Solution\n--------------------------\n\n"
           "Node                                   Voltage\n----                                   -------\n"
           + "".join(f"xdut.n{index}    {index / 1000:g}\n" for index in range(120))
           + "l.xdut.xcoil.l1#branch   0.0298\nvdd#branch   -0.0181\n\nSource  Current\n")

    def test_reads_every_node_and_branch(self):
        names = loop.solution_names(self.LOG)
        self.assertEqual(len(names), 122)
        self.assertEqual(names[7], ("xdut.n7", 0.007))
        self.assertEqual(names[120], ("l.xdut.xcoil.l1#branch", 0.0298))

    def test_missing_or_short_table_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.solution_names("Doing analysis at TEMP = 27\n")
        with self.assertRaises(loop.BenchError):
            loop.solution_names(self.LOG.split("xdut.n2")[0])

    def test_each_snapshot_by_name(self):
        log = ("v(xdut.a)[last] = 1.250000e-01\nl.xdut.xcoil.l1#branch[last] = -3.1e-02\n"
               "v(xdut.a)[last] = 2.5e-01\nl.xdut.xcoil.l1#branch[last] = 3.1e-02\n")
        names = ["xdut.a", "l.xdut.xcoil.l1#branch"]
        self.assertEqual(loop.last_point(log, names, 0), {"xdut.a": 0.125, "l.xdut.xcoil.l1#branch": -0.031})
        self.assertEqual(loop.last_point(log, names, 1), {"xdut.a": 0.25, "l.xdut.xcoil.l1#branch": 0.031})
        with self.assertRaises(loop.BenchError):
            loop.last_point(log, ["xdut.b"], 0)
        with self.assertRaises(loop.BenchError):
            loop.last_point(log, names, 2)

    def test_initial_values(self):
        text = ".ic v(xdut.vctrl)=0.8690 v(xdut.vco_p)=1.1313\n.nodeset v(a)=1\n.ic v(xdut.up)=0"
        self.assertEqual(loop.initial_values(text), {"xdut.vctrl": 0.869, "xdut.vco_p": 1.1313, "xdut.up": 0.0})
        for garbled in (".ic v(xdut.vctrl)=", ".ic vctrl=0.8", ".nodeset v(a)=1"):
            with self.assertRaises(loop.BenchError):
                loop.initial_values(garbled)

    def test_moved_solution(self):
        solution = [("xdut.vctrl", 1e-5), ("xdut.xlf.hold", 2e-7), ("xdut.vco_p", 1.3), ("l.xdut.xcoil.l1#branch", 0.03)]
        text = loop.moved_solution(solution, {"xdut.vctrl": 0.869, "xdut.xlf.hold": 0.869})
        self.assertEqual(text, ".ic v(xdut.vctrl)=0.869 v(xdut.xlf.hold)=0.869 v(xdut.vco_p)=1.3")
        self.assertEqual(loop.initial_values(loop.moved_solution(solution, {})), {"xdut.vctrl": 1e-5, "xdut.xlf.hold": 2e-7, "xdut.vco_p": 1.3})
        long = [(f"xdut.n{index}", 0.1) for index in range(20)]
        self.assertEqual(len(loop.moved_solution(long, {}).splitlines()), 3)
        with self.assertRaises(loop.BenchError):
            loop.moved_solution(solution, {"xdut.vbuf": 0.869})


class Clocks(unittest.TestCase):
    def test_edges_and_levels(self):
        points = loop.clock_points([1e-9, 9e-9], 3.9e-9, 1.8)
        expected = [(1e-9, 0.0), (1.1e-9, 1.8), (5e-9, 1.8), (5.1e-9, 0.0), (9e-9, 0.0), (9.1e-9, 1.8)]
        for (time, value), (time_expected, value_expected) in zip(points[1:7], expected):
            self.assertAlmostEqual(time, time_expected, delta=1e-18)
            self.assertEqual(value, value_expected)

    def test_restart_shifts_time_and_keeps_the_level(self):
        points = loop.clock_points([1e-9, 9e-9], 3.9e-9, 1.8)
        words = loop.pwl(points, 3e-9, 20e-9)[4:-1].split()
        pairs = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
        self.assertEqual(pairs[0], (0.0, 1.8))
        self.assertEqual(pairs[1], (2e-9, 1.8))
        self.assertEqual(pairs[2], (2.1e-9, 0.0))
        self.assertEqual(pairs[3], (6e-9, 0.0))
        self.assertEqual(pairs[-1], (17e-9, 0.0))
        middle = loop.pwl(points, 1.05e-9, 2e-9)[4:-1].split()
        self.assertAlmostEqual(float(middle[1]), 0.9, places=4)

    def test_reference_and_enable(self):
        sources = loop.logic_sources(1.8, 32e-9, 60e-9, 50e-9, [40.75e-9, 48.75e-9])
        self.assertTrue(sources["REFERENCE"].endswith("Rref refs ref 50"))
        words = [float(word) for word in sources["REFERENCE"].split("pwl(")[1].split(")")[0].split()]
        pairs = list(zip(words[::2], words[1::2]))
        rises = [time for (time, value), (_, after) in zip(pairs, pairs[1:]) if value == 0 and after > 0]
        falls = [time for (time, value), (_, after) in zip(pairs, pairs[1:]) if value > 0 and after == 0]
        self.assertTrue(np.allclose(rises, [8.75e-9, 16.75e-9]))
        self.assertTrue(np.allclose(falls, [12.75e-9, 20.75e-9]))
        self.assertEqual(sources["EN"], "pwl(0.000000e+00 1.8000 2.800000e-08 1.8000)")
        disabled = loop.logic_sources(1.8, 32e-9, 60e-9, 50e-9, [], 32.2e-9)["EN"]
        self.assertEqual(disabled, "pwl(0.000000e+00 1.8000 2.000000e-10 1.8000 1.200000e-09 0.0000 2.800000e-08 0.0000)")

    def test_no_edges_stays_low(self):
        self.assertEqual(loop.pwl(loop.clock_points([], 1e-9, 1.8), 0.0, 5e-9), "pwl(0.000000e+00 0.0000 5.000000e-09 0.0000)")


class WarmPlan(unittest.TestCase):
    def test_clearing_pulse_then_edges_after_fb(self):
        clearing, reference = loop.reference_plan(3e-9, 40e-9)
        self.assertEqual(clearing, [50e-12])
        self.assertAlmostEqual(reference[0], 3e-9 + 5e-12 - 50e-12, delta=1e-18)
        self.assertAlmostEqual(reference[1] - reference[0], 8e-9, delta=1e-18)
        self.assertEqual(len(reference), 7)

    def test_early_fb_edge_clears_itself(self):
        clearing, reference = loop.reference_plan(0.3e-9, 40e-9)
        self.assertEqual(clearing, [])
        self.assertAlmostEqual(reference[0], 0.255e-9, delta=1e-18)

    def test_fb_edge_before_the_pulse_takes_it(self):
        clearing, reference = loop.reference_plan(0.02e-9, 40e-9)
        self.assertEqual(clearing, [50e-12])
        self.assertAlmostEqual(reference[0], 8.02e-9 + 5e-12 - 50e-12, delta=1e-18)

    def test_pulse_is_short_and_first(self):
        clearing, reference = loop.reference_plan(5e-9, 20e-9)
        sources = loop.logic_sources(1.8, 0.0, 20e-9, 10e-9, reference, clearing=clearing)
        words = [float(word) for word in sources["REFERENCE"].split("pwl(")[1].split(")")[0].split()]
        pairs = list(zip(words[::2], words[1::2]))
        rises = [time for (time, value), (_, after) in zip(pairs, pairs[1:]) if value == 0 and after > 0]
        falls = [time for (time, value), (_, after) in zip(pairs, pairs[1:]) if value > 0 and after == 0]
        self.assertTrue(np.allclose(rises, [50e-12, 4.955e-9, 12.955e-9]))
        self.assertTrue(np.allclose(falls, [250e-12, 8.955e-9, 16.955e-9]))

    def test_no_pulse_where_the_detector_starts_clear(self):
        clearing, reference = loop.reference_plan(3e-9, 40e-9, needed=False)
        self.assertEqual(clearing, [])
        self.assertAlmostEqual(reference[0], 3e-9 + 5e-12 - 50e-12, delta=1e-18)

    def probe(self, up_high, dn_high):
        time = np.arange(0.0, 3e-9, 1e-12)
        up = np.where((time >= up_high[0]) & (time < up_high[1]), 1.8, 0.0)
        dn = np.where((time >= dn_high[0]) & (time < dn_high[1]), 1.8, 0.0)
        return {"time": time, "v(xdut.up)": up, "v(xdut.dn)": dn}

    def test_clearing_decided_from_the_probe(self):
        # DN left set by the operating point and cleared by the pulse
        self.assertTrue(loop.detector_clearing(self.probe((0.28e-9, 0.43e-9), (0.01e-9, 0.5e-9)), 1.8, 1.3e-9))
        # detector clear at the start, the pulse sets UP until the first FB edge
        self.assertFalse(loop.detector_clearing(self.probe((0.28e-9, 1.65e-9), (1.48e-9, 1.7e-9)), 1.8, 1.3e-9))
        # DN set from the start and never cleared
        with self.assertRaises(loop.BenchError):
            loop.detector_clearing(self.probe((5e-9, 5e-9), (0.01e-9, 2e-9)), 1.8, 1.3e-9)
        # UP high before REF's first edge
        with self.assertRaises(loop.BenchError):
            loop.detector_clearing(self.probe((0.0, 1.0e-9), (5e-9, 5e-9)), 1.8, 1.3e-9)

    def test_bad_start_fails(self):
        for first in (-1e-9, 11e-9, float("nan")):
            with self.assertRaises(loop.BenchError):
                loop.reference_plan(first, 40e-9)
        with self.assertRaises(loop.BenchError):
            loop.reference_points([50e-12], [0.1e-9], 1.8)


class Fit(unittest.TestCase):
    def test_lock_voltage_of_a_known_curve(self):
        fit = np.polyfit([0.5, 0.7, 0.9, 1.1], [3.9e9, 3.95e9, 4.0e9, 4.05e9], 3)
        self.assertAlmostEqual(loop.lock_voltage(fit, 0.5, 1.1), 0.9, delta=1e-6)

    def test_target_outside_the_band_fails(self):
        fit = np.polyfit([0.5, 0.7, 0.9, 1.1], [3.7e9, 3.75e9, 3.8e9, 3.85e9], 3)
        with self.assertRaises(loop.BenchError):
            loop.lock_voltage(fit, 0.5, 1.1)

    def test_falling_band_fails(self):
        sweep = [{"vctrl": v, "f": 4e9 - 1e8 * v} for v in (0.5, 0.6, 0.7, 0.8)]
        with self.assertRaises(loop.BenchError):
            loop.fit_band(sweep)

    def test_expression_matches_the_fit_and_its_tangents(self):
        fit = np.polyfit([0.5, 0.7, 0.9, 1.1], [3.9e9, 3.96e9, 4.0e9, 4.02e9], 3)
        text = loop.frequency_expression(fit, 0.5, 1.1)
        for volts in (0.3, 0.8, 1.3):
            value = eval_conditional(text, volts)
            curve = np.poly1d(fit)
            if 0.5 <= volts <= 1.1:
                expected = curve(volts)
            elif volts < 0.5:
                expected = curve(0.5) + curve.deriv()(0.5) * (volts - 0.5)
            else:
                expected = curve(1.1) + curve.deriv()(1.1) * (volts - 1.1)
            self.assertAlmostEqual(value / 1e9, expected / 1e9, places=6, msg=f"VCTRL {volts} V")


def eval_conditional(text, volts):
    """Evaluate the B-source expression (a ? b : (c ? d : e)) at one VCTRL."""
    body = text.replace("v(vctrl)", repr(volts))
    body = re.sub(r"pwr\(([^,]+),(\d)\)", r"math.pow(\1,\2)", body)
    outer = re.fullmatch(r"\((.*?) \? (.*?) : \((.*?) \? (.*?) : (.*)\)\)", body)
    first, second, third, fourth, fifth = outer.groups()
    if eval(first):
        return eval(second)
    return eval(fourth) if eval(third) else eval(fifth)



class ChipLockVoltage(unittest.TestCase):
    """A chip that runs a known distance from the oscillator deck's fit."""

    def setup(self, offset, level=0.80, slope=220e6):
        osc = {"fit": [0.0, 0.0, slope, 4.0e9 - slope * 0.78], "kvco": slope, "vlock": 0.78, "fit_range": (0.5, 1.2)}
        frequency = float(np.poly1d(osc["fit"])(level)) + offset
        edges = np.arange(60) / frequency
        time = np.linspace(0.0, edges[-1], 500)
        return osc, edges, time, np.full(time.size, level)

    def test_low_chip_raises_the_lock_voltage(self):
        osc, edges, time, vctrl = self.setup(-16.5e6)
        target, offset = loop.chip_lock_voltage(osc, edges, time, vctrl, 0.0, edges[-1])
        self.assertAlmostEqual(offset / 1e6, -16.5, places=2)
        self.assertAlmostEqual(target, 0.78 + 16.5e6 / 220e6, places=5)

    def test_high_chip_lowers_it(self):
        osc, edges, time, vctrl = self.setup(+8e6)
        target, _ = loop.chip_lock_voltage(osc, edges, time, vctrl, 0.0, edges[-1])
        self.assertAlmostEqual(target, 0.78 - 8e6 / 220e6, places=5)

    def test_its_own_vctrl_counts(self):
        osc, edges, time, vctrl = self.setup(0.0, level=0.85)
        target, offset = loop.chip_lock_voltage(osc, edges, time, vctrl, 0.0, edges[-1])
        self.assertAlmostEqual(offset, 0.0, delta=1e3)
        self.assertAlmostEqual(target, 0.78, places=5)

    def test_too_few_edges_fail(self):
        osc, edges, time, vctrl = self.setup(0.0)
        with self.assertRaises(loop.BenchError):
            loop.chip_lock_voltage(osc, edges[:5], time, vctrl, 0.0, edges[-1])

if __name__ == "__main__":
    unittest.main()
