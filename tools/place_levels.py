#!/usr/bin/env python3
# Draws the wiring-only level easyquad_analog as an xschem schematic, and the symbols of both levels.
# quadcore.sch is drawn by hand, with wires on its signal path.
# Each instance is placed on a grid and every pin gets a net label at its exact position, so the
# connections are by name. Run it again after a leaf symbol changes its pins.
import re
import sys
from pathlib import Path

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

# QUADCORE
QUADCORE_PORTS = [("VDD", "io"), ("VSS", "io"), ("CKP", "in"), ("CKN", "in"), ("NBIAS", "in"), ("VCK", "in"),
                  ("NFLAT", "in"), ("PFLAT", "in"), ("QS4", "in"), ("QS3", "in"), ("QS2", "in"), ("QS1", "in"),
                  ("QS0", "in"), ("QLOAD", "in"), ("CLK_I", "out"), ("CLK_Q", "out"), ("CLK2G_FB", "out")]
# EASYQUAD_ANALOG
TOP_PORTS = [("VDD", "io"), ("VSS", "io"), ("REF", "in"), ("PD", "in"), ("EN", "in"), ("PRESET", "in"),
             ("B4", "in"), ("B3", "in"), ("B2", "in"), ("B1", "in"), ("B0", "in"),
             ("QS4", "in"), ("QS3", "in"), ("QS2", "in"), ("QS1", "in"), ("QS0", "in"), ("QLOAD", "in"),
             ("STROBE_Q", "in"), ("STROBE_W", "in"), ("CLK_I", "out"), ("CLK_Q", "out"), ("CLK_SYS", "out"),
             ("FB", "out"), ("Q_SIGN", "out"), ("V_HI", "out"), ("V_LO", "out")]
TOP = [
    ("cgm_bias", "xbias", {"PD": "PD", "NBIAS": "NBIAS", "PBIAS": "PBIAS", "ICP_REF": "ICP_REF",
                           "ITAIL_REF": "ITAIL_REF", "VMID": "VMID", "VLO": "VLO", "VHI": "VHI", "NFLAT": "NFLAT",
                           "PFLAT": "PFLAT", "VCK": "VCK"}, "bias"),
    ("pfd", "xpfd", {"REF": "REF", "FB": "FB", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB"}, "detector"),
    ("chargepump", "xcp", {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "ICP_REF": "ICP_REF", "EN": "EN",
                           "VCTRL": "VCTRL", "VBUF": "VBUF"}, "pump"),
    ("loopfilter", "xlf", {"VCTRL": "VCTRL", "PRESET": "PRESET", "VMID": "VMID"}, "filter"),
    ("lcvco", "xvco", {"VCTRL": "VCTRL", "B4": "B4", "B3": "B3", "B2": "B2", "B1": "B1", "B0": "B0",
                       "ITAIL_REF": "ITAIL_REF", "OUTP": "VCO_P", "OUTN": "VCO_N", "CT": "VCO_CT"}, "oscillator"),
    ("coil_pi", "xcoil", {"P": "VCO_P", "N": "VCO_N", "CT": "VCO_CT"}, "coil, outside any drawn cell"),
    ("quadcore", "xqc", {"CKP": "VCO_P", "CKN": "VCO_N", "NBIAS": "NBIAS", "VCK": "VCK", "NFLAT": "NFLAT",
                         "PFLAT": "PFLAT", "QS4": "QS4", "QS3": "QS3", "QS2": "QS2", "QS1": "QS1", "QS0": "QS0",
                         "QLOAD": "QLOAD", "CLK_I": "CLK_I", "CLK_Q": "CLK_Q", "CLK2G_FB": "CLK2G_FB"},
     "drawn block"),
    ("tspcdiv16", "xfbdiv", {"CLK": "CLK2G_FB", "OUT": "FB"}, "feedback divider"),
    ("tspcdiv2", "xsysdiv", {"CLK": "REF", "OUT": "CLK_SYS"}, "logic clock"),
    ("quaddet", "xqd", {"CLKI": "CLK_I", "CLKQ": "CLK_Q", "AVGP": "AVGP", "AVGN": "AVGN"}, "quadrature detector"),
    ("clkcomp", "xcmpq", {"INP": "AVGP", "INN": "AVGN", "CLK": "STROBE_Q", "OUT": "Q_SIGN"}, "quadrature sign"),
    ("clkcomp", "xcmphi", {"INP": "VBUF", "INN": "VHI", "CLK": "STROBE_W", "OUT": "V_HI"},
     "window high, reads the buffered VCTRL"),
    ("clkcomp", "xcmplo", {"INP": "VLO", "INN": "VBUF", "CLK": "STROBE_W", "OUT": "V_LO"},
     "window low, reads the buffered VCTRL"),
]
TOP_WIRES = [("FB", "10f", "wire estimate"), ("CLK2G_FB", "10f", "wire estimate"), ("REF", "10f", "wire estimate"),
             ("VCO_P", "10f", "wire estimate, tank to divider"), ("VCO_N", "10f", "wire estimate, tank to divider"),
             ("VCTRL", "20f", "wire estimate"), ("UP", "3f", "wire estimate"), ("DN", "3f", "wire estimate"),
             ("UPB", "3f", "wire estimate"), ("DNB", "3f", "wire estimate")]


def pins(symbol):
    """Pin names and centres of a symbol, in its own order."""
    text = (XSCHEM / f"{symbol}.sym").read_text()
    found = []
    for x1, y1, x2, y2, attributes in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*?)\}", text, re.M | re.S):
        name = re.search(r"name=(\S+)", attributes).group(1)
        found.append((name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2))
    if not found:
        sys.exit(f"{symbol}.sym has no pins")
    return found


def number(value):
    return f"{value:g}"


def schematic(name, ports, instances, wires):
    lines = [HEADER.rstrip("\n")]
    lines.append(f"T {{Drawn by tools/place_levels.py; the level only wires cells.}} 0 -200 0 0 0.3 0.3 {{}}")
    for index, (port, direction) in enumerate(ports):
        symbol = {"in": "ipin", "out": "opin", "io": "iopin"}[direction]
        lines.append(f"C {{devices/{symbol}.sym}} 0 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (symbol, instance, connections, note) in enumerate(instances):
        x, y = 400 + (index % 4) * 500, (index // 4) * 600
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={instance}}}")
        lines.append(f"T {{{note}}} {x - 60} {y - 160} 0 0 0.2 0.2 {{}}")
        for pin, px, py in pins(symbol):
            net = connections.get(pin, SUPPLIES.get(pin))
            if net is None:
                sys.exit(f"{instance}: pin {pin} of {symbol} is not connected")
            lines.append(f"C {{devices/lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {int(px > 0)} "
                         f"{{name=l_{instance}_{pin} lab={net}}}")
        unknown = set(connections) - {pin for pin, _, _ in pins(symbol)}
        if unknown:
            sys.exit(f"{instance}: {symbol} has no pins {sorted(unknown)}")
    base = (len(instances) // 4 + 1) * 600
    for index, (net, value, note) in enumerate(wires):
        x = 400 + index * 200
        lines.append(f"C {{devices/capa.sym}} {x} {base} 0 0 {{name=C{index + 1} m=1 value={value}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {base - 30} 0 0 {{name=l_wire{index}_p lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {base + 30} 0 0 {{name=l_wire{index}_m lab=VSS}}")
        lines.append(f"T {{{note}}} {x + 20} {base - 20} 0 0 0.15 0.15 {{}}")
    (XSCHEM / f"{name}.sch").write_text("\n".join(lines) + "\n")


def symbol(name, ports):
    inputs = [port for port, direction in ports if direction != "out"]
    outputs = [port for port, direction in ports if direction == "out"]
    height = 20 * max(len(inputs), len(outputs)) + 20
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n")]
    lines.append(f"B 4 -100 -20 100 {height} {{}}")
    spots = {port: (-120, 20 * index) for index, port in enumerate(inputs)}
    spots |= {port: (120, 20 * index) for index, port in enumerate(outputs)}
    for port, direction in ports:
        x, y = spots[port]
        kind = {"in": "in", "out": "out", "io": "inout"}[direction]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={kind}}}")
        lines.append(f"L 4 {x} {y} {x // 6 * 5} {y} {{}}")
        side = 0 if x < 0 else 1
        lines.append(f"T {{{port}}} {x // 6 * 5 + (5 if x < 0 else -5)} {y - 6} 0 {side} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -60 {height + 5} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} -60 -40 0 0 0.2 0.2 {}")
    (XSCHEM / f"{name}.sym").write_text("\n".join(lines) + "\n")


def main():
    symbol("quadcore", QUADCORE_PORTS)
    symbol("easyquad_analog", TOP_PORTS)
    schematic("easyquad_analog", TOP_PORTS, TOP, TOP_WIRES)


if __name__ == "__main__":
    main()
