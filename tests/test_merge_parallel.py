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

    def test_junctions_are_the_copies_mean(self):
        # outer finger with whole strips, inner finger sharing both
        out = merge.merge(cell(f"X0 A G B VSS {NFET} ad=0.9 pd=4.0 as=0.6 ps=3.0 w=2 l=0.15",
                               f"X1 A G B VSS {NFET} ad=0.3 pd=1.0 as=0.2 ps=0.5 w=2 l=0.15"))
        self.assertEqual(devices(out), [f"X0 A G B VSS {NFET} ad=0.6 pd=2.5 as=0.4 ps=1.75 w=2 l=0.15 m=2"])

    def test_junctions_follow_their_net_when_a_copy_is_turned(self):
        upright = f"X0 A G B VSS {NFET} ad=0.9 pd=4.0 as=0.3 ps=2.0 w=2 l=0.15"
        turned = f"X1 B G A VSS {NFET} ad=0.1 pd=1.0 as=0.7 ps=5.0 w=2 l=0.15"
        self.assertEqual(devices(merge.merge(cell(upright, turned))),
                         [f"X0 A G B VSS {NFET} ad=0.8 pd=4.5 as=0.2 ps=1.5 w=2 l=0.15 m=2"])
        self.assertEqual(devices(merge.merge(cell(turned, upright))),
                         [f"X1 B G A VSS {NFET} ad=0.2 pd=1.5 as=0.8 ps=4.5 w=2 l=0.15 m=2"])

    def test_source_and_drain_on_one_net_share_its_junctions(self):
        out = merge.merge(cell(f"X0 A VSS A VSS {NFET} ad=0.4 pd=2.0 as=0.4 ps=2.0 w=1 l=0.15",
                               f"X1 A VSS A VSS {NFET} ad=0.2 pd=1.0 as=0.6 ps=3.0 w=1 l=0.15"))
        self.assertEqual(devices(out), [f"X0 A VSS A VSS {NFET} ad=0.4 pd=2 as=0.4 ps=2 w=1 l=0.15 m=2"])

    def test_garbled_netlists_fail(self):
        for text in ("+ A B\n" + cell(),
                     ".subckt unit A B\n" + f"X0 A G B VSS {NFET} w=2 l=0.15",
                     cell(f"X0 A G B {NFET} w=2 l=0.15"),
                     cell(f"X0 A G B VSS {NFET} w=2 l=0.15 m=2"),
                     cell(f"X0 A G B VSS {NFET} ad=0.x w=2 l=0.15"),
                     f"X0 A G B VSS {NFET} w=2 l=0.15",
                     ".ends"):
            with self.assertRaises(merge.NetlistError):
                merge.merge(text)


if __name__ == "__main__":
    unittest.main()
