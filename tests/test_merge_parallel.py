import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel as merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cell(*lines):
    return "\n".join([".subckt unit A B VSS", *lines, ".ends"])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


class Merge(unittest.TestCase):
    def test_fingers_become_one_line_with_their_count(self):
        text = cell(f"X0 A G B VSS {NFET} w=2 l=0.15",
                    f"X1 B G A VSS {NFET} w=2 l=0.15",
                    f"X2 A G B VSS {NFET} w=2 l=0.15",
                    "C0 A VSS 1e-15")
        out = merge.merge(text)
        self.assertEqual(devices(out), [f"X0 A G B VSS {NFET} w=2 l=0.15 m=3"])
        self.assertIn("C0 A VSS 1e-15", out)

    def test_unequal_sizes_stay_apart_in_either_order(self):
        for first, second in (("w=2", "w=4"), ("w=4", "w=2")):
            out = merge.merge(cell(f"X0 A G B VSS {NFET} {first} l=0.15",
                                   f"X1 A G B VSS {NFET} {second} l=0.15",
                                   f"X2 A G B VSS {NFET} {first} l=0.15"))
            self.assertEqual(devices(out), [f"X0 A G B VSS {NFET} {first} l=0.15 m=2",
                                            f"X1 A G B VSS {NFET} {second} l=0.15 m=1"])

    def test_other_gate_or_body_is_no_parallel_copy(self):
        out = merge.merge(cell(f"X0 A G B VSS {NFET} w=2 l=0.15", f"X1 A H B VSS {NFET} w=2 l=0.15",
                               f"X2 A G B A {NFET} w=2 l=0.15"))
        self.assertEqual(len(devices(out)), 3)

    def test_capacitor_plates_keep_their_order(self):
        out = merge.merge(cell(f"X0 A B {MIM} l=1 w=1", f"X1 A B {MIM} l=1 w=1", f"X2 B A {MIM} l=1 w=1"))
        self.assertEqual(devices(out), [f"X0 A B {MIM} l=1 w=1 m=2", f"X2 B A {MIM} l=1 w=1 m=1"])

    def test_garbled_netlists_fail(self):
        for text in ("+ A B\n" + cell(),
                     ".subckt unit A B\n" + f"X0 A G B VSS {NFET} w=2 l=0.15",
                     cell(f"X0 A G B {NFET} w=2 l=0.15"),
                     cell(f"X0 A G B VSS {NFET} w=2 l=0.15 m=2"),
                     f"X0 A G B VSS {NFET} w=2 l=0.15",
                     ".ends"):
            with self.assertRaises(merge.NetlistError):
                merge.merge(text)


if __name__ == "__main__":
    unittest.main()
