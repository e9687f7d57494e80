#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT / "benches" / "pi"), str(ROOT / "benches" / "conv"), str(ROOT / "benches")]
import crossings  # noqa: E402
import pi_bench  # noqa: E402
import capbias_measure  # noqa: E402
import pi_measure as measure  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# process, passives, supply; the passives move with the transistors as signoff moves them
CORNERS = {"tt": ("tt", "typical", 1.8), "ss": ("ss", "high", 1.71), "ff": ("ff", "low", 1.89)}
TEMPERATURES = (-40, 27, 125)

# 1 um x 1 um cap_mim_m3_1 of the kit's sections: (1 + dw)^2 times the area capacitance
UNIT_CAP = {"typical": 2.0e-15 * 1.15 ** 2, "high": 2.23e-15 * 1.245 ** 2, "low": 1.78e-15 * 1.055 ** 2}

CODES = (0, 1, 15, 16, 30, 31)
FLAT_CURRENT = 20e-6

# capbias internal nodes started from the settle run, so the code table needs no microsecond of lead
STARTED = ["x", "nb", "na", "tail", "vref", "kick", "top"]
SETTLE_STOP = 1.5e-6
SETTLE_AVERAGE = 50e-9                # settled levels and power over the last 50 ns
RIPPLE_SPAN = 16e-9                   # ripple over the last two REF cycles
SETTLE_TOLERANCE = 0.01               # within 1 % of the settled level


def ideal_bias(current):
    return "\n".join([
        "* analysis only: the flat diodes fed with a fixed current",
        f"Inflat vbias nflat {current:.6g}",
        "Xnflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1",
        f"Ipflat pflat 0 {current:.6g}",
        "Xpflat pflat pflat vbias vbias sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 m=1",
    ])


def cell_bias(levels):
    ic = " ".join(f"v(xcap.{node})={levels[node]:.6f}" for node in STARTED)
    return "\n".join([
        "Xcap vbias 0 ref nflat pflat capbias",
        f".ic {ic} v(nflat)={levels['ncap']:.6f} v(pflat)={levels['pcap']:.6f}",
    ])


def prepare(point, temp, folder, cells):
    """Run folder with the corner's header and the cells' netlists."""
    process, passives, vdd = point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(crossings.SPICEINIT)
    header = folder / "header.spice"
    header.write_text(crossings.header(process, passives, temp, vdd))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text() for cell in cells))
    return header, netlist, vdd


def settle(point, temp, folder):
    """Power-up of capbias: settled levels, settling times, power and ripple."""
    header, netlist, vdd = prepare(point, temp, folder, ("capbias",))
    table_file = folder / "settle.txt"
    if table_file.exists():
        table_file.unlink()
    probes = [f"v(xcap.{node})" for node in STARTED]
    spicebench.ngspice({"folder": folder}, "capbias_settle", spicebench.render(HERE / "capbias_settle.sp", {
        "HEADER": header, "NETLIST": netlist, "STOP": f"{SETTLE_STOP * 1e9:g}n", "TABLE": table_file,
        "PROBES": " ".join(probes)}))
    data = spicebench.read_table(table_file, ["v(ncap)", "v(pcap)", "i(vcap)"] + probes)
    time, end = data["time"], SETTLE_STOP
    levels, figures = {}, {}
    for node, column in [("ncap", "v(ncap)"), ("pcap", "v(pcap)")] + list(zip(STARTED, probes)):
        levels[node] = capbias_measure.average(time, data[column], end - SETTLE_AVERAGE, end)
    for node in ("ncap", "pcap"):
        final = levels[node]
        figures[f"{node}_v"] = final
        figures[f"{node}_settle_ns"] = capbias_measure.settle_time(
            time, data[f"v({node})"], final, SETTLE_TOLERANCE * final) * 1e9
        figures[f"{node}_ripple_mv"] = capbias_measure.ripple(time, data[f"v({node})"], end - RIPPLE_SPAN, end) * 1e3
    figures["x_v"] = levels["x"]
    figures["vref_v"] = levels["vref"]
    figures["x_ripple_mv"] = capbias_measure.ripple(time, data["v(xcap.x)"], end - RIPPLE_SPAN, end) * 1e3
    swing = capbias_measure.ripple(time, data["v(xcap.top)"], end - RIPPLE_SPAN, end)
    figures["charge_error_pct"] = (swing / (vdd - levels["vref"]) - 1) * 100
    figures["power_uw"] = -capbias_measure.average(time, data["i(vcap)"], end - SETTLE_AVERAGE, end) * vdd * 1e6
    return levels, figures


def schedule():
    return [("table", None, code, 0) for code in CODES]


def code_delays(data, slots, vdd):
    """Settled rising and falling delay of each code, as the pi bench reads its table."""
    rising, falling = pi_bench.delays_by_edge(data, vdd)
    table = {}
    for index, (_, _, code, _) in enumerate(slots):
        cycle = pi_bench.LEAD + index * pi_bench.SLOT
        table[code] = (measure.settled(rising, cycle + pi_bench.TABLE_RISING[0], cycle + pi_bench.TABLE_RISING[1]),
                       measure.settled(falling, cycle + pi_bench.TABLE_FALLING[0], cycle + pi_bench.TABLE_FALLING[1]))
    return table


def run_point(point, temp, folder, bias_text):
    header, netlist, vdd = prepare(point, temp, folder, ("phaseinterp", "capbias"))
    env = {"folder": folder}
    slots = schedule()
    cycles = pi_bench.LEAD + len(slots) * pi_bench.SLOT + pi_bench.TAIL
    table_file = folder / "edges.txt"
    if table_file.exists():
        table_file.unlink()
    spicebench.ngspice(env, "capbias_step", spicebench.render(HERE / "capbias_step.sp", {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS,
        "CLOCK_DELAY": f"{pi_bench.CLOCK_DELAY * 1e12:g}p", "PERIOD": f"{pi_bench.PERIOD * 1e12:g}p",
        "BIAS": bias_text,
        "CONTROL": pi_bench.control_sources(slots, vdd),
        "STOP": f"{pi_bench.edge_time(cycles) * 1e9:.3f}n", "MAX_STEP": f"{pi_bench.MAX_STEP * 1e12:g}p",
        "TABLE": table_file,
    }))
    data = measure.read_table(table_file, ["v(clkin)", "v(clkout)", "i(vdut)", "i(vbias)"])
    table = code_delays(data, slots, vdd)
    start, stop = pi_bench.edge_time(pi_bench.LEAD), pi_bench.edge_time(cycles - 1)
    power_unit = -measure.average(data["time"], data["i(vdut)"], start, stop) * vdd
    power_bias = -measure.average(data["time"], data["i(vbias)"], start, stop) * vdd
    return table, power_unit, power_bias


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["fixed", "tracked", "cell"])
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the flat current")
    parser.add_argument("--settle-only", action="store_true", help="cell mode: the power-up run alone")
    args = parser.parse_args()
    failed = False
    for corner in args.corner or list(CORNERS):
        for temp in args.temp or list(TEMPERATURES):
            process, passives, vdd = CORNERS[corner]
            current = FLAT_CURRENT * vdd / 1.8 * args.scale
            if args.mode == "tracked":
                current *= UNIT_CAP[passives] / UNIT_CAP["typical"]
            elif args.mode == "fixed":
                passives = "typical"
            name = f"{args.mode}_{corner}_{temp:g}" + (f"_x{args.scale:g}" if args.mode != "cell" else "")
            folder = ROOT / "build" / "capbias" / name
            try:
                if args.mode == "cell":
                    levels, settled = settle((process, passives, vdd), temp, folder / "settle")
                    print(f"{name} settle: " + " ".join(f"{key}={value:.4g}" for key, value in settled.items()),
                          flush=True)
                    if args.settle_only:
                        continue
                    bias = cell_bias(levels)
                else:
                    bias = ideal_bias(current)
                table, power_unit, power_bias = run_point((process, passives, vdd), temp, folder, bias)
            except (BenchError, measure.MeasureError) as error:
                print(f"{name}: {error}")
                failed = True
                continue
            for edge, label in ((0, "rising"), (1, "falling")):
                figures = capbias_measure.code_steps({code: table[code][edge] for code in CODES})
                print(f"{name} {label}: " + " ".join(f"{key}={value * 1e12:.3f}" for key, value in figures.items()))
            if args.mode == "cell":
                print(f"{name} power_unit_mw={power_unit * 1e3:.3f} power_bias_uw={power_bias * 1e6:.1f}", flush=True)
            else:
                print(f"{name} power_unit_mw={power_unit * 1e3:.3f} current_ua={current * 1e6:.3f}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
