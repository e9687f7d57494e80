#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent)]
import conv_measure as measure  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, environment, ngspice  # noqa: E402

FIN = 4.0e9
PERIOD = 2 / FIN                 # divider output
TANK_CM = 0.96                   # lcvco output mean while oscillating (lcvco note, tt)
AMPLITUDE = 0.425                # per side, code 16 at VCTRL 0.8 V (lcvco note, tt)

# The smallest swing of the bank is code 31 at VCTRL 0.35 V: 0.68 V differential peak at tt (lcvco
# note) and 0.80 V at ff_cold. The lower of the two is used for the ff_cold case.
SMALLEST = 0.34                  # per side
# I and Q start up to 0.5 % apart in duty and meet with a time constant of about 5 ns (20 ns run at
# ss, -40 C), so the record is measured from 10 ns.
SETTLE = 10e-9
CYCLES = 6
SWAP = 13e-9                     # a whole number of input periods
MAX_STEP = 5e-12                 # duty within 0.01 % of a 2 ps run

OUTPUTS = {"i": "v(ci2g)", "fb": "v(clk2g_fb)", "q": "v(cq2g)", "dummy": "v(cd2g)"}

# Nets of the deck, named as in the levels, that carry a wire estimate there
LEVEL_NETS = {"quadcore": ["CKP", "CKN", "CI2G", "CQ2G", "CD2G"], "easyquad_analog": ["CLK2G_FB"]}
DECK_NETS = {"DIV_IP": "div_ip", "DIV_IN": "div_in", "DIV_QP": "div_qp", "DIV_QN": "div_qn"}


# NETLISTS

def subckt(text, name):
    """Header words and device lines (as word lists, continuations joined) of one subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    lines = match.group(1).splitlines()
    devices = [line.split() for line in lines[1:] if line.strip() and line[0] not in "*."]
    return lines[0].split(), devices


def interpolator_input(netlist):
    """The interpolator's input inverters as a subcircuit: every transistor gated by CLKIN, and every
    transistor gated by a drain of those. The rest of the unit is left out to keep the bench short."""
    _, devices = subckt(netlist, "phaseinterp")
    fets = [words for words in devices if words[0][0].lower() == "x" and "fet" in words[5].lower()]
    first = [words for words in fets if words[2].upper() == "CLKIN"]
    if not first:
        raise BenchError("phaseinterp has no transistor gated by CLKIN")
    drains = {words[1] for words in first}
    second = [words for words in fets if words[2] in drains]
    body = "\n".join(" ".join(words) for words in first + second)
    return f".subckt phaseinterp_input VDD VSS CLKIN\n{body}\n.ends"


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise BenchError(f"unreadable value {word}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def wire_estimates():
    """Capacitors that quadcore and easyquad_analog put on the nets of this bench."""
    lines = []
    for level, nets in LEVEL_NETS.items():
        _, devices = subckt((ROOT / "build" / "spice" / f"{level}.spice").read_text(), level)
        for words in devices:
            if words[0][0].lower() != "c":
                continue
            ends = [words[1].upper(), words[2].upper()]
            net = next((end for end in ends if end in nets), None)
            if net and "VSS" in ends:
                name = DECK_NETS.get(net, net.lower())
                lines.append(f"C{level}_{words[0]} {name} 0 {spice_number(words[3]):g}")
    if not lines:
        raise BenchError("no wire estimates found in the levels")
    return "\n".join(lines)


def smallest_swing_case(corner):
    """The oscillator's smallest amplitude is checked where the design review asks for it, and at
    every crossing run."""
    return corner == "ff_cold" or os.environ.get("CONV_SMALLEST_SWING") == "1"


def main():
    env = environment()
    small = smallest_swing_case(env["corner"])
    stop = SWAP + SETTLE / 2 + (CYCLES + 1) * PERIOD if small else SETTLE + (CYCLES + 1.5) * PERIOD
    table = env["folder"] / "conv_edges.txt"
    if table.exists():
        table.unlink()
    ngspice(env, "conv_tb", spicebench.render(HERE / "conv_tb.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"],
        "WIRES": wire_estimates(), "PI_INPUT": interpolator_input(env["netlist"].read_text()),
        "TANK_CM": TANK_CM, "AMPLITUDE": AMPLITUDE, "FIN": f"{FIN:g}",
        "DROP": f"{-(AMPLITUDE - SMALLEST) if small else 0:g}", "SWAP": f"{SWAP * 1e9:g}n",
        "STOP": f"{stop * 1e9:.3f}n", "MAX_STEP": f"{MAX_STEP * 1e12:g}p", "TABLE": table,
    }))

    data = measure.read_table(table, list(OUTPUTS.values()) + ["i(vconv)"])
    level, band = env["vdd"] / 2, 0.2 * env["vdd"]
    duties = {}
    for name, column in OUTPUTS.items():
        duties[name] = measure.duty_cycle(data["time"], data[column], level, band, SETTLE, CYCLES, PERIOD)
    if small:
        for name, column in OUTPUTS.items():
            duties[f"{name}_smallest"] = measure.duty_cycle(data["time"], data[column], level, band,
                                                            SWAP + SETTLE / 2, CYCLES, PERIOD)
    worst_name, worst = measure.farthest_from_half(duties)
    power = -measure.average(data["time"], data["i(vconv)"], SETTLE, SETTLE + CYCLES * PERIOD) * env["vdd"]

    for name, value in duties.items():
        print(f"duty_{name}_pct = {value:.4f}")
    print(f"duty_pct = {worst:.4f}")
    print(f"power_four_mw = {power * 1e3:.4f}")
    print(f"worst output: {worst_name}")
    spicebench.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
