#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold")
SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
TEMPERATURE = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}
BANDS = 32
VCTRL_FIRST = 0.30
VCTRL_STEP = 0.05
VCTRL_POINTS = 23


class FigureError(Exception):
    pass


def need(table, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise FigureError("missing figure " + ".".join(keys))
        value = value[key]
    return value


def tuning_shape(figures):
    """Tuning curve of band 16 about 0.8 V as tanh plus a line, normalised to its 0.35 to 1.35 V span."""
    osc = need(figures, "oscillator_tt")
    f16 = [need(osc, key)[2] * 1e3 for key in ("ghz_at_0v35", "ghz_at_0v8", "ghz_at_1v35")]
    values = [(0.35, f16[0] - f16[1]), (0.8, 0.0), (1.35, f16[2] - f16[1]),
              (need(osc, "band_16_4ghz_at_v"), 4000.0 - f16[1])]
    slopes = [(float(v), float(k)) for v, k in need(osc, "band_16_kvco_mhz_per_v").items()]
    best = None
    for centre in np.arange(0.6, 1.0, 0.01):
        for width in np.arange(0.1, 0.8, 0.01):
            rows = [[math.tanh((v - centre) / width), v - 0.8, 1.0] for v, _ in values]
            rows += [[(1 - math.tanh((v - centre) / width) ** 2) / width, 1.0, 0.0] for v, _ in slopes]
            targets = [t for _, t in values] + [k for _, k in slopes]
            coefficients, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
            residual = float(np.sum((np.array(rows) @ coefficients - np.array(targets)) ** 2))
            if best is None or residual < best[0]:
                best = (residual, centre, width, coefficients)
    _, centre, width, (amplitude, line, _) = best

    def shape(v):
        return amplitude * (math.tanh((v - centre) / width) - math.tanh((0.8 - centre) / width)) + \
            line * (v - 0.8)
    span = shape(1.35) - shape(0.35)
    return lambda v: shape(v) / span


def temperature_coefficient(figures):
    """Relative frequency change per kelvin, least-squares line through the recorded points."""
    points = need(figures, "oscillator_temperature_tt", "ghz_at_0v8")
    if len(points) < 2:
        raise FigureError("temperature points are missing")
    temperatures = np.array([float(t) for t in points])
    frequencies = np.array([float(f) for f in points.values()])
    slope = np.polyfit(temperatures, frequencies, 1)[0]
    return float(slope / np.mean(frequencies))


def band_table(figures):
    """Frequency in Hz of every band at every grid voltage, tt."""
    osc = need(figures, "oscillator_tt")
    codes = need(osc, "codes")
    low, mid, high = (need(osc, key) for key in ("ghz_at_0v35", "ghz_at_0v8", "ghz_at_1v35"))
    if not (len(codes) == len(low) == len(mid) == len(high)) or len(codes) < 2:
        raise FigureError("oscillator table is garbled")
    known = dict(zip(codes, mid))
    known[17] = need(osc, "code_17_ghz_at_0v8")
    known[18] = need(osc, "code_18_ghz_at_0v8")
    order = sorted(known)
    inverse_square = np.interp(range(BANDS), order, [1.0 / known[c] ** 2 for c in order])
    span = np.interp(range(BANDS), codes, [h - lo for h, lo in zip(high, low)])
    shape = tuning_shape(figures)
    table = np.zeros((BANDS, VCTRL_POINTS))
    for band in range(BANDS):
        centre = 1.0 / math.sqrt(inverse_square[band])
        for i in range(VCTRL_POINTS):
            v = VCTRL_FIRST + i * VCTRL_STEP
            table[band, i] = (centre + span[band] * shape(v)) * 1e9
    return table


def corner_map(figures, corner, table):
    """Straight line through the corner's two recorded band ends, applied to the tt table."""
    if corner == "tt":
        return table
    ends = need(figures, "oscillator_corners", corner)
    index_low = int(round((0.35 - VCTRL_FIRST) / VCTRL_STEP))
    index_high = int(round((1.35 - VCTRL_FIRST) / VCTRL_STEP))
    tt_low, tt_high = table[31, index_low], table[0, index_high]
    low, high = need(ends, "code_31_ghz_at_0v35") * 1e9, need(ends, "code_0_ghz_at_1v35") * 1e9
    gain = (high - low) / (tt_high - tt_low)
    return low + gain * (table - tt_low)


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


def render(figures):
    table = band_table(figures)
    pump = need(figures, "pump_and_filter_tt")
    lines = [
        "// GENERATED by rtl/models/make_params.py from rtl/models/first_cut_figures.json; do not edit.",
        "// Oscillator: " + need(figures, "oscillator_tt", "run") + "; other corners: " +
        need(figures, "oscillator_corners", "run") + ", mapped by a line through each corner's band ends.",
        "// Pump and filter: " + need(pump, "run") + ", used at every corner.",
        "// Temperature coefficient: " + need(figures, "oscillator_temperature_tt", "run") + ", at every corner.",
        "// Corner index: 0 tt, 1 ss_hot, 2 ff_cold.",
    ]
    tempco = temperature_coefficient(figures)
    for index, corner in enumerate(CORNERS):
        step = need(figures, "interpolator_" + corner, "mean_step_ps") \
            if "interpolator_" + corner in figures else need(figures, "interpolator_tt", "mean_step_ps")
        lines += corner_block(index, corner, scalars(SUPPLY[corner], TEMPERATURE[corner], tempco, step),
                              [(TEMPERATURE[corner], pump, corner_map(figures, corner, table))])
    return "\n".join(lines) + "\n"


def scalars(supply, temperature, tempco, step):
    scale = supply / 1.8
    return {
        "supply": supply,
        "corner_temperature": temperature,
        "vmid": 0.80 * scale,
        "vlo": 0.55 * scale,
        "vhi": 1.05 * scale,
        "vctrl_min": 0.35,
        "vctrl_max": 1.35,
        "tempco": tempco,
        "pi_step_ps": step,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameter include of the real-number models")
    parser.add_argument("--figures", default="rtl/models/first_cut_figures.json")
    parser.add_argument("--out", default="rtl/models/pll_params.svh")
    args = parser.parse_args(argv)
    try:
        figures = json.loads(Path(args.figures).read_text())
        text = render(figures)
    except (OSError, ValueError, FigureError) as error:
        print(f"make_params: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
