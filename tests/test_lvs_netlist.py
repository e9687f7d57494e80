import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from lvs_netlist import without_estimates

CELL = """** sch_path: cell.sch
.subckt cell VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XC1 OUT mid sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
CW1 OUT VSS 3f m=1
C2 mid VSS 10f m=1
.ends
"""


class Estimates(unittest.TestCase):
    def test_ideal_capacitors_go_and_devices_stay(self):
        text, dropped = without_estimates(CELL)
        self.assertEqual(dropped, 2)
        self.assertIn("XC1 OUT mid sky130_fd_pr__cap_mim_m3_1", text)
        self.assertIn("XM1 OUT IN VSS VSS", text)
        self.assertNotIn("CW1", text)
        self.assertNotIn("10f", text)

    def test_netlist_without_estimates_is_unchanged(self):
        plain = CELL.replace("CW1 OUT VSS 3f m=1\n", "").replace("C2 mid VSS 10f m=1\n", "")
        text, dropped = without_estimates(plain)
        self.assertEqual(dropped, 0)
        self.assertEqual(text, plain)

    def test_garbled_or_missing_subckt_fails(self):
        with self.assertRaises(ValueError):
            without_estimates("CW1 OUT VSS 3f\n")
        with self.assertRaises(ValueError):
            without_estimates(CELL.replace("CW1 OUT VSS 3f m=1", "C9 OUT"))


if __name__ == "__main__":
    unittest.main()
