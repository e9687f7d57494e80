#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent), str(HERE.parent / "conv")]
import quad_measure as measure  # noqa: E402
import spicebench  # noqa: E402
from conv import AMPLITUDE, TANK_CM  # noqa: E402
from spicebench import BenchError, environment, ngspice  # noqa: E402

FIN = 4.0e9
PERIOD = 2 / FIN                 # CLK_I and CLK_Q
CLK_PERIOD = 6e-9                # clk_sys, strobe every two cycles
CLK_EDGE = 100e-12
CLK_DELAY = 0.2e-9               # the first rising edge falls in reset, the second starts the loop
RESET_END = 0.5e-9
LOOP = {"RUN_LENGTH": 2, "SETTLE": 2, "HOLD_RUNS": 3, "MOVES": 5, "ROUNDS": 3}    # the wrapper's parameters (see notes)
STOP = 450e-9                    # backstop; the wrapper ends every run before it
MAX_STEP = 10e-12
RELTOL = float(os.environ.get("QUAD_RELTOL", "2e-3"))    # the finer run of the notes sets 1e-3 and 1e-14
CHGTOL = float(os.environ.get("QUAD_CHGTOL", "1e-13"))
CAPTURE = 3e-9                   # QLOAD toggle to the new code at the outputs, with margin
START_CODES = {"xpi": 3, "xpq": 4}    # capture registers at the operating point, within a step (see notes)
START_SETTLED = 2.5e-9           # divider, converters and units out of the operating point
MIN_STEP = 0.4e-12               # a unit that takes its first load moves at least this per code
DETECTOR_SPAN = 1e-9             # detector levels are read over 1 ns before a strobe
SKEW_FROM_CODE = 0.1             # the skew case puts the null this far from a code, in steps
SPINE_LOAD = 480e-15             # effective load for the delay per fF, twice the spine estimate (see notes)

# Capacitors of the analog top on nets that this bench has
LEVEL_NETS = {"CLK2G_FB": "clk2g_fb", "FB": "fb"}
COLUMNS = ["v(clk_i)", "v(clk_q)", "v(avgp)", "v(avgn)", "v(strobe_q)", "v(q_sign)",
           "v(qs4)", "v(qs3)", "v(qs2)", "v(qs1)", "v(qs0)", "v(qload)", "v(settled)", "v(gave_up)"]


def wire_estimates():
    """Capacitors that easyquad_analog puts on the nets of this bench."""
    text = (ROOT / "build" / "spice" / "easyquad_analog.spice").read_text()
    match = re.search(r"^\.subckt\s+easyquad_analog\b(.*?)^\.ends", re.sub(r"\n\+", " ", text), re.M | re.S)
    if not match:
        raise BenchError("no subcircuit easyquad_analog")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C" and "VSS" in words[1:3]:
            net = words[1] if words[2] == "VSS" else words[2]
            if net in LEVEL_NETS:
                lines.append(f"Ctop_{words[0]} {LEVEL_NETS[net]} 0 {words[3]}")
    if len(lines) != len(LEVEL_NETS):
        raise BenchError("wire estimates of the analog top not found for " + " ".join(LEVEL_NETS))
    return "\n".join(lines)


# Nodes of one bit's capture register and forwarding latches in the phaseinterp schematic: those
# at the bit's level, then those at its complement.
REGISTER_NODES = {
    4: ("sel1 d1_4 d2_4 e_4 a0_4", "eb_4 q0_4 a1_4"),
    3: ("q0_3 d1_3 d2_3 a1_3 sel2", "eb_3 a0_3 h1_3 a2_3"),
    2: ("h1_2 d1_2 d2_2 e_2 a0_2 a2_2 sel3", "eb_2 q0_2 a1_2 f2_2 a3_2"),
    1: ("q0_1 d1_1 d2_1 a1_1 f2_1 a3_1 sel4", "eb_1 a0_1 h1_1 a2_1 f3_1 a4_1"),
    0: ("h1_0 d1_0 d2_0 e_0 a0_0 a2_0 f3_0 a4_0 sel5", "eb_0 q0_0 a1_0 f2_0 a3_0 f4_0 a5_0"),
}


def register_state(codes, vdd):
    """.ic lines that put each unit's capture register on its code at the operating point."""
    lines = []
    for unit, code in codes.items():
        values = []
        for bit, (same, other) in REGISTER_NODES.items():
            level = (code >> bit) & 1
            values += [f"v(xqc.{unit}.{node})={vdd * level:g}" for node in same.split()]
            values += [f"v(xqc.{unit}.{node})={vdd * (1 - level):g}" for node in other.split()]
        lines.append(".ic " + " ".join(values))
    return "\n".join(lines)


def compile_logic(folder):
    """quad_loop and its synchroniser from rtl/, under the bench's wrapper, for Icarus in d_cosim."""
    vvp = folder / "quad_logic.vvp"
    sources = [HERE / "quad_logic.sv", ROOT / "rtl" / "sync_bit.sv", ROOT / "rtl" / "quad_loop.sv"]
    parameters = [f"-Pquad_logic.{name}={value}" for name, value in LOOP.items()]
    parameters.append(f"-Pquad_logic.START_CODE={START_CODES['xpq']}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + parameters + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed: " + done.stderr.strip())
    return vvp


def simulate(env, name, vvp, skew_load=""):
    table = env["folder"] / f"{name}.txt"
    if table.exists():
        table.unlink()
    vdd = env["vdd"]
    ngspice(env, name, spicebench.render(HERE / "quad_tb.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "STDCELLS": env["stdcells"],
        "LEVELS": ROOT / "build" / "spice", "WIRES": wire_estimates(),
        "SKEW_LOAD": skew_load or "* no skew load", "REGISTERS": register_state(START_CODES, vdd),
        "TANK_CM": TANK_CM, "AMPLITUDE": AMPLITUDE, "FIN": f"{FIN:g}",
        "CLK_DELAY": f"{CLK_DELAY * 1e9:g}n", "CLK_EDGE": f"{CLK_EDGE * 1e12:g}p",
        "CLK_HIGH": f"{(CLK_PERIOD / 2 - CLK_EDGE) * 1e9:g}n", "CLK_PERIOD": f"{CLK_PERIOD * 1e9:g}n",
        "RESET_END": f"{RESET_END * 1e9:g}n", "RELTOL": f"{RELTOL:g}", "CHGTOL": f"{CHGTOL:g}",
        "HALF": f"{vdd / 2:g}", "SETTLED_LEVEL": f"{0.8 * vdd:g}", "VDD": f"{vdd:g}", "VVP": vvp,
        "STOP": f"{STOP * 1e9:g}n",
        "MAX_STEP": f"{MAX_STEP * 1e12:g}p", "TABLE": table,
    }))
    log = (env["folder"] / f"{name}.log").read_text()
    if log.count("Initial Transient Solution") != 1 or "can not be reused" in log:
        raise BenchError(f"{name}: the transient restarted, and the logic in d_cosim can't restart with it")
    if "IC on non-existent node" in log:
        raise BenchError(f"{name}: an .ic of the start state names a node that the netlist lacks")
    return measure.read_table(table, COLUMNS)


def loads(data, vdd):
    """Code windows from the pins of one run; the first load must be code 16."""
    time = data["time"]
    bits = [data[f"v(qs{bit})"] for bit in (4, 3, 2, 1, 0)]
    windows = measure.code_windows(time, bits, data["v(qload)"], vdd, CAPTURE, time[-1])
    if windows[0][0] != 16:
        raise BenchError("the first load must be code 16: " + " ".join(str(window[0]) for window in windows))
    return windows


def search(data, vdd):
    """Code windows and the settled code of one run."""
    time = data["time"]
    bits = [data[f"v(qs{bit})"] for bit in (4, 3, 2, 1, 0)]
    windows = loads(data, vdd)
    settled_at = measure.toggles(time, data["v(settled)"], vdd)
    if not settled_at:
        if not measure.toggles(time, data["v(gave_up)"], vdd):
            reason = f"ran out of time at {time[-1] * 1e9:.0f} ns"
        elif len(windows) > LOOP["MOVES"] + 1:
            reason = f"asked for a move past the {LOOP['MOVES']}th"
        else:
            reason = f"held code {windows[-1][0]} for {LOOP['ROUNDS']} rounds of strobes without a move or a settle"
        raise BenchError(f"the search did not settle: it {reason}; codes loaded: " +
                         " ".join(str(window[0]) for window in windows))
    settled = measure.code_at(time, bits, time[-1], vdd)
    if windows[-1][0] != settled:
        raise BenchError(f"code {settled} on the pins at the end was never loaded")
    return windows, settled


def errors_of(data, windows, codes):
    time = data["time"]
    errors = []
    for code in codes:
        _, start, stop = measure.longest_window(windows, code)
        periods = measure.whole_periods(start, stop, FIN / 2)
        errors.append((code, measure.quadrature_error_deg(time, data["v(clk_i)"], data["v(clk_q)"], FIN / 2,
                                                          start, periods)))
    return errors


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def skew_case(env):
    """The Q skew case runs once, at the typical corner and temperature without mismatch."""
    return (env["corner"] == "tt" and abs(float(os.environ.get("SIGNOFF_TEMP", "27")) - 27) < 0.5
            and not os.environ.get("SIGNOFF_SEED"))


def skew(env, vvp, data, pair):
    """Reruns the search with a capacitor on one output, sized from the outputs' edge rate to put the
    null SKEW_FROM_CODE of a step above the lower code of the pair, where the upper code is the worse."""
    null, step = measure.null_code(pair)
    target = np.floor(null) + SKEW_FROM_CODE
    delay = (null - target) * step / 360 * PERIOD      # Q later moves the null to lower codes
    side = "q" if delay > 0 else "i"
    time = data["time"]
    window = (time > time[-1] - 4e-9)
    slope = measure.edge_rate(time[window], data[f"v(clk_{side})"][window], env["vdd"])
    load = abs(delay) * SPINE_LOAD * slope / (env["vdd"] / 2)
    print(f"skew case: null at code {null:.3f}, step {step / 360 * PERIOD * 1e12:.3f} ps, "
          f"{load * 1e15:.2f} fF on CLK_{side.upper()} for {delay * 1e12:+.3f} ps")
    skewed = simulate(env, "quad_skew", vvp, f"Cskew clk_{side} 0 {load * 1e15:.3f}f")
    windows, settled = search(skewed, env["vdd"])
    print("skew case codes loaded: " + " ".join(str(window[0]) for window in windows))
    errors = errors_of(skewed, windows, measure.final_pair(windows))
    for code, error in errors:
        print(f"skew case code {code}: {error:+.4f} deg")
    skewed_null, _ = measure.null_code(errors)
    print(f"skew_null_from_code_steps = {skewed_null - np.floor(skewed_null):.4f}")
    print(f"skew_settled_code = {settled}")
    print(f"skew_error_deg = {abs(measure.worst(errors)[1]):.4f}")


def main():
    env = environment()
    vdd = env["vdd"]
    vvp = compile_logic(env["folder"])
    data = simulate(env, "quad_tb", vvp)
    time = data["time"]
    windows = loads(data, vdd)

    # START: both units leave their wrong codes at the loop's first load
    first_load = windows[0][1] - CAPTURE
    before = (START_SETTLED, measure.whole_periods(START_SETTLED, first_load, FIN / 2))
    _, start, stop = windows[0]
    after = (start, measure.whole_periods(start, stop, FIN / 2))
    print("start codes: I {xpi}, Q {xpq} in the capture registers at the operating point".format(**START_CODES))
    start_error = measure.quadrature_error_deg(time, data["v(clk_i)"], data["v(clk_q)"], FIN / 2, *before)
    print(f"error_at_start_deg = {start_error:.4f}")
    for unit, name in (("xpi", "i"), ("xpq", "q")):
        moved = measure.delay_change(time, data[f"v(clk_{name})"], FIN / 2, before, after)
        codes = 16 - START_CODES[unit]
        print(f"start_shift_{name}_ps = {moved * 1e12:.3f}")
        if moved * np.sign(codes) < abs(codes) * MIN_STEP:
            raise BenchError(f"CLK_{name.upper()} moved {moved * 1e12:+.2f} ps at the first load, "
                             f"against at least {codes * MIN_STEP * 1e12:+.2f} ps from code "
                             f"{START_CODES[unit]} to 16: its unit kept its start code")

    windows, settled = search(data, vdd)
    print("codes loaded: " + " ".join(str(window[0]) for window in windows))
    print(f"settled_ns = {measure.toggles(time, data['v(settled)'], vdd)[0] * 1e9:.1f}")

    # UNTRIMMED: the first hold of code 16 in both units
    untrimmed = measure.quadrature_error_deg(time, data["v(clk_i)"], data["v(clk_q)"], FIN / 2, *after)
    print(f"error_untrimmed_deg = {abs(untrimmed):.4f}")
    print(f"error_untrimmed_signed_deg = {untrimmed:.4f}")
    print(f"error_untrimmed_ps = {untrimmed / 360 * PERIOD * 1e12:.4f}")

    # TRIMMED: the settled code and the other code of the final pair
    pair = errors_of(data, windows, measure.final_pair(windows))
    worst_code, worst_error = measure.worst(pair)
    for code, error in pair:
        print(f"code {code}: {error:+.4f} deg, {error / 360 * PERIOD * 1e12:+.4f} ps")
    print(f"settled_code = {settled}")
    print(f"error_deg = {abs(worst_error):.4f}")
    print(f"error_signed_deg = {worst_error:.4f}")
    print(f"worst code of the pair: {worst_code}")

    # DETECTOR: its difference at the pair's two codes, interpolated to zero skew
    points = []
    for code, error in pair:
        _, start, stop = measure.longest_window(windows, code)
        difference, common, ripple = measure.detector_at_strobe(time, data["v(avgp)"], data["v(avgn)"],
                                                                data["v(strobe_q)"], vdd, start, stop, DETECTOR_SPAN)
        points.append((error / 360 * PERIOD, difference, common, ripple))
    asymmetry, slope = measure.null_offset(points[0][0], points[0][1], points[1][0], points[1][1])
    common = (points[0][2] + points[1][2]) / 2
    ripple = max(point[3] for point in points)
    print(f"detector_common_mode_v = {common:.4f}")
    print(f"detector_asymmetry_mv = {asymmetry * 1e3:.4f}")
    print(f"detector_ripple_mv = {ripple * 1e3:.4f}")
    print(f"detector_slope_mv_per_ps = {slope * 1e-9:.4f}")
    print(f"detector_error_deg = {measure.detector_error_deg(asymmetry, ripple, slope, PERIOD):.4f}")

    # COMPARATOR: a toggle of q_sign after the clk_sys edge that samples it is read a strobe late
    resolution, late = measure.comparator_timing(time, data["v(strobe_q)"], data["v(q_sign)"], vdd,
                                                 CLK_DELAY + CLK_EDGE / 2, CLK_PERIOD)
    print(f"comparator_resolution_max_ns = {resolution * 1e9:.3f}")
    print(f"comparator_late_decisions = {late}")

    if skew_case(env):
        print(f"cpu_main_s = {cpu_seconds():.1f}")
        skew(env, vvp, data, pair)
    spicebench.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicebench.MeasureError) as error:
        spicebench.print_cpu()
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
