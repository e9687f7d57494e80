#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold")
SIGNOFF_TEMPERATURE = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}
TEMPERATURES = (-40.0, 27.0, 125.0)
BANDS = 32
VCTRL_FIRST = 0.30
VCTRL_STEP = 0.05
VCTRL_POINTS = 23
VCTRL_MIN = 0.35
VCTRL_MAX = 1.35
FIGURES = Path("rtl/models/figures")
PUMP_KEYS = ("icp_up_a", "icp_down_a", "r_ohm", "c1_f", "c2_f")


class FigureError(Exception):
    pass


def need(table, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise FigureError("missing figure " + ".".join(keys))
        value = value[key]
    return value


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise FigureError(f"{name} is not a number")
    return float(value)


def temperature_label(temperature):
    return f"m{-temperature:.0f}" if temperature < 0 else f"{temperature:.0f}"


# OSCILLATOR

def sweep_curve(osc):
    """Voltages and frequencies of the swept band from 0.35 to 1.35 V: its own table points at the
    ends of the control range and the sweep between them."""
    band = int(number(need(osc, "sweep", "band"), "sweep.band"))
    volts = [number(v, "sweep.vctrl") for v in need(osc, "sweep", "vctrl")]
    freqs = [number(f, "sweep.f") for f in need(osc, "sweep", "f")]
    if len(volts) != len(freqs) or len(volts) < 3:
        raise FigureError("the sweep is garbled")
    low, _, high = band_points(osc, band)
    volts, freqs = [VCTRL_MIN] + volts + [VCTRL_MAX], [low] + freqs + [high]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise FigureError(f"band {band} does not rise with VCTRL over its sweep and table points")
    return np.array(volts), np.array(freqs)


def band_points(osc, code):
    points = need(osc, "bands", str(code))
    if not isinstance(points, list) or len(points) != 3:
        raise FigureError(f"band {code} needs three points")
    return [number(f, f"bands.{code}") for f in points]


def extend(volts, freqs, grid):
    """Linear interpolation, continued beyond the ends by the end segments."""
    inside = np.interp(grid, volts, freqs)
    below = freqs[0] + (grid - volts[0]) * (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    above = freqs[-1] + (grid - volts[-1]) * (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
    return np.where(grid < volts[0], below, np.where(grid > volts[-1], above, inside))


def band_table(osc):
    """Frequency in Hz of every band at every grid voltage. Each band holds its own three points
    (0.35 V, VMID, 1.35 V) and follows the swept band's shape between them, scaled on each side of
    VMID by the ratio of its own span to the swept band's."""
    vmid = number(need(osc, "levels", "vmid"), "levels.vmid")
    volts, freqs = sweep_curve(osc)
    if not VCTRL_MIN < vmid < VCTRL_MAX:
        raise FigureError(f"VMID {vmid:.3f} V lies outside the control range")
    grid = VCTRL_FIRST + VCTRL_STEP * np.arange(VCTRL_POINTS)
    shape = extend(volts, freqs, grid) - np.interp(vmid, volts, freqs)
    shape_low = np.interp(vmid, volts, freqs) - freqs[0]
    shape_high = freqs[-1] - np.interp(vmid, volts, freqs)
    table = np.zeros((BANDS, VCTRL_POINTS))
    for code in range(BANDS):
        low, mid, high = band_points(osc, code)
        if not low < mid < high:
            raise FigureError(f"band {code} does not rise with VCTRL")
        scale = np.where(grid < vmid, (mid - low) / shape_low, (high - mid) / shape_high)
        table[code] = mid + shape * scale
    if np.any(np.diff(table[:, 1:-1], axis=0) >= 0):
        raise FigureError("the bank does not fall with the code at every voltage")
    return table


# PUMP, FILTER AND INTERPOLATOR

def pump_at(pump, temperature):
    values = need(pump, "temperatures", f"{temperature:g}")
    result = {key: number(need(values, key), key) for key in PUMP_KEYS}
    if min(result.values()) <= 0:
        raise FigureError(f"a pump or filter figure at {temperature:g} C is not positive")
    return result


# INCLUDE

def corner_block(index, label, scalars, tables):
    """Statements that load one corner: scalars, then per temperature the pump, filter and bands."""
    lines = [f"if (corner == {index}) begin  // {label}", f"  tables = {len(tables)};"]
    for name, value in scalars.items():
        lines.append(f"  {name} = {value:.6g};")
    for slot, (temperature, pump, table) in enumerate(tables):
        lines.append(f"  table_temperature[{slot}] = {temperature:.6g};")
        for name, key in (("icp_up", "icp_up_a"), ("icp_down", "icp_down_a"), ("r_filter", "r_ohm"),
                          ("c1_filter", "c1_f"), ("c2_filter", "c2_f")):
            lines.append(f"  {name}_table[{slot}] = {need(pump, key):.6g};")
        if table.shape != (BANDS, VCTRL_POINTS) or not np.all(np.isfinite(table)):
            raise FigureError("band table is garbled")
        base = slot * BANDS * VCTRL_POINTS
        for band, row in enumerate(table):
            values = " ".join(f"osc_hz[{base + band * VCTRL_POINTS + i}] = {f:.7e};" for i, f in enumerate(row))
            lines.append(f"  {values}")
    lines.append("end")
    return lines


def corner_text(index, corner, oscs, pump, interpolator):
    """One corner from its three oscillator tables, its pump file and the interpolator step."""
    by_temperature = {}
    for osc in oscs:
        if need(osc, "corner") != corner:
            raise FigureError(f"an oscillator table of {need(osc, 'corner')} was given for {corner}")
        by_temperature[number(need(osc, "temp"), "temp")] = osc
    if sorted(by_temperature) != list(TEMPERATURES):
        raise FigureError(f"{corner} needs oscillator tables at exactly " +
                          ", ".join(f"{t:g}" for t in TEMPERATURES) + " C")
    if need(pump, "corner") != corner:
        raise FigureError(f"the pump figures of {need(pump, 'corner')} were given for {corner}")
    own = by_temperature[SIGNOFF_TEMPERATURE[corner]]
    scalars = {
        "supply": number(need(own, "vdd"), "vdd"),
        "corner_temperature": SIGNOFF_TEMPERATURE[corner],
        "vmid": number(need(own, "levels", "vmid"), "levels.vmid"),
        "vlo": number(need(own, "levels", "vlo"), "levels.vlo"),
        "vhi": number(need(own, "levels", "vhi"), "levels.vhi"),
        "vctrl_min": VCTRL_MIN,
        "vctrl_max": VCTRL_MAX,
        "tempco": 0.0,
        "pi_step_ps": number(need(interpolator, corner, "mean_step_ps"), f"{corner}.mean_step_ps"),
    }
    tables = [(t, pump_at(pump, t), band_table(by_temperature[t])) for t in TEMPERATURES]
    lines = [f"// {corner}: {need(own, 'run')} and the same at the other temperatures; "
             f"pump and filter from {need(pump, 'run')}; interpolator step from "
             f"{need(interpolator, corner, 'run')}."]
    return lines + corner_block(index, corner, scalars, tables)


def render(folder):
    """The whole include from the figure files in folder."""
    interpolator = read(folder / "interpolator.json")
    lines = [
        f"// GENERATED by rtl/models/make_params.py from {FIGURES}/*.json; do not edit.",
        "// Three tables a corner, at -40, 27 and 125 C, so tempco is unused.",
        "// Corner index: 0 tt, 1 ss_hot, 2 ff_cold.",
    ]
    for index, corner in enumerate(CORNERS):
        oscs = [read(folder / f"osc_{corner}_{temperature_label(t)}.json") for t in TEMPERATURES]
        lines += corner_text(index, corner, oscs, read(folder / f"pump_{corner}.json"), interpolator)
    return "\n".join(lines) + "\n"


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise FigureError(f"{path} is not JSON: {error}") from None


# COLLECTION FROM BENCH RUNS

def collect(run_folder, folder):
    """Copies an osc bench table or a ramp bench pump file into the figure folder, with its run."""
    run_folder = Path(run_folder)
    if (run_folder / "osc_table.json").exists():
        table = read(run_folder / "osc_table.json")
        corner, temperature = need(table, "corner"), number(need(table, "temp"), "temp")
        table = {"run": f"osc bench (benches/osc/osc.py), {corner}, {temperature:g} C, schematic",
                 "command": f"signoff sim signoff/easyquad.toml osc --corner {corner} --at temp={temperature:g}",
                 "generated_by": "rtl/models/make_params.py collect",
                 **{key: value for key, value in table.items() if key != "run"}}
        name = f"osc_{corner}_{temperature_label(temperature)}.json"
    elif (run_folder / "pump_table.json").exists():
        table = read(run_folder / "pump_table.json")
        corner = need(table, "corner")
        table = {"run": f"ramp bench (benches/ramp/ramp.py) block runs, {corner}, schematic",
                 "command": f"signoff sim signoff/easyquad.toml ramp --corner {corner}",
                 "generated_by": "rtl/models/make_params.py collect",
                 **{key: value for key, value in table.items() if key != "run"}}
        for temperature in TEMPERATURES:
            pump_at(table, temperature)
        name = f"pump_{corner}.json"
    else:
        raise FigureError(f"{run_folder} holds neither osc_table.json nor pump_table.json")
    if corner not in CORNERS:
        raise FigureError(f"unknown corner {corner}")
    (Path(folder) / name).write_text(json.dumps(table, indent=1) + "\n")
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameter include of the real-number models")
    parser.add_argument("--figures", default=str(FIGURES))
    parser.add_argument("--out", default="rtl/models/pll_params.svh")
    parser.add_argument("--collect", nargs="+", metavar="RUN_FOLDER",
                        help="only copy the tables of these signoff sim run folders into the figure folder")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            for run_folder in args.collect:
                print(f"make_params: {collect(run_folder, args.figures)}")
            return 0
        text = render(Path(args.figures))
    except (OSError, FigureError) as error:
        print(f"make_params: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
