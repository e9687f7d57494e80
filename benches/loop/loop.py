#!/usr/bin/env python3
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent), str(ROOT / "model")]

import loopmodel  # noqa: E402
import measure  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, MeasureError, environment, ngspice, printed  # noqa: E402

N = 32
FREF = 125e6
F_TARGET = N * FREF
STEP_MAX = 0.050          # V, the largest VCTRL step of a band sweep
WAKE_STEP = 0.100         # V, the wake bench's coarser sweep of the one band
OSC_RUN = 8e-9            # s, each oscillator point
OSC_WINDOW = 4e-9         # s, measured at the end of each point
SETTLE_RUN = 4.5e-6
SETTLE_ERROR0 = 1e-9      # s, feedback edge late against REF at the start of the phase step
SETTLE_OFFSET = -0.060    # V, VCTRL against the lock voltage at the start of the frequency step
SETTLE_BAND = 0.02        # of the step's size
SETTLE_HOLD = 1e-6
SETTLE_FINAL_ERROR = 20e-12
SETTLE_FINAL_VCTRL = 2e-3
HOLD_OFFSET = 200e-12     # s, REF placed either side of a feedback edge
HOLD_CYCLES = 10
HOLD_SPAN_ERROR = 60e-12  # s, pump-off span of ten FB periods against 80 ns
HOLD_AGREEMENT = 20       # %, span change against the model
HOLD_CHARGE_RATIO = 0.5   # of Icp times the summed error
HOLD_FLAT = 2e-3          # V, VCTRL drift before the snapshot, and over the baseline before the pump acts
WARM_RUN = 40e-9          # s, warm-up in lock, ending in the snapshot
WAKE_CYCLES = 3
WAKE_WARM = 26e-9         # s, at least 16 ns after the probe's first FB edge
RUNS = (("late_ref", +1), ("early_ref", -1))
REF_HIGH = 3.9e-9
REF_EDGE = 100e-12
STROBE_Q_FIRST = 2e-9
STROBE_Q_PERIOD = 12e-9
STROBE_HIGH = 5.9e-9
ENABLE_RAMP = 1e-9        # s, EN's fall in the pump-off baseline
CHIP_WINDOW = 8e-9        # s, the warm-up's last tank cycles that place the chip's own lock voltage
PROBE_RUN = 1.25 / FREF   # s, more than one FB period, so it holds an FB edge
CLEAR_RISE = 50e-12       # s, REF's first edge, which clears the detector's state from the operating point
CLEAR_HIGH = 100e-12
CLEAR_SPAN = 0.5e-9       # s, from CLEAR_RISE to the earliest REF edge that may follow it
REF_LAG = 5e-12           # s, REF after FB while the loop is held in lock
# ngspice's transient search for an operating point runs 10 us by default, which takes hours once the
# tank starts, so the chip decks stop it at 20 ns. The search that seeds the uic start damps the coil
# instead and runs the default length, which the bias needs to start.
OPTRAN_SHORT = "optran 1 1 1 5p 20n 0"
OPTRAN_DAMPED = "optran 1 1 1 100n 10u 0"
DAMPING = 25.0            # ohm, each coil resistor in the damped search: tank Q about 0.25, 0.1 V of DC drop
SNAPSHOTS = 8             # stops at the end of the warm-up, one of which lies between FB edges
SNAPSHOT_SPACING = 1e-9
TSPC_CLOCKS = ("clk2", "clk3", "clk4")   # inner stage clocks of tspcdiv16


# RUNNING NGSPICE

def render(template, values):
    return spicebench.render(HERE / template, values)


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# NETLIST FACTS

def subckt(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    lines = match.group(1).replace("\n+", " ").splitlines()
    return lines[0].split(), [line.split() for line in lines[1:] if line.strip() and line[0] not in "*."]


def pair_devices(netlist):
    """The cross-coupled devices of lcvco on one side: drain OUTP, gate OUTN."""
    _, devices = subckt(netlist, "lcvco")
    found = [words[0].lower() for words in devices
             if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_01v8"
             and words[1].upper() == "OUTP" and words[2].upper() == "OUTN"]
    if not found:
        raise BenchError("lcvco has no nfet with drain OUTP and gate OUTN")
    return found


def pump_outputs(netlist):
    """The devices of chargepump with a channel end on VCTRL, each with the sign that turns its drain
    current into current flowing into VCTRL (ngspice gives an nfet's id into its drain and a pfet's
    out of it)."""
    _, devices = subckt(netlist, "chargepump")
    found = []
    for words in devices:
        if len(words) < 6 or not words[5].lower().startswith("sky130_fd_pr__") or "fet" not in words[5].lower():
            continue
        sign = 1 if "pfet" in words[5].lower() else -1
        if words[1].upper() == "VCTRL":
            found.append((f"@m.xdut.xcp.{words[0].lower()}.m{words[5].lower()}[id]", sign))
        elif words[3].upper() == "VCTRL":
            found.append((f"@m.xdut.xcp.{words[0].lower()}.m{words[5].lower()}[id]", -sign))
    if not found:
        raise BenchError("chargepump has no device with its drain or source on VCTRL")
    return found


def wire_estimate():
    """Capacitance that the levels above the cells put on each tank node on its way to the divider."""
    total = 0.0
    for level, net in (("easyquad_analog", "VCO_P"), ("quadcore", "CKP")):
        _, devices = subckt((ROOT / "build" / "spice" / f"{level}.spice").read_text(), level)
        total += sum(spice_number(words[3]) for words in devices
                     if words[0][0].lower() == "c" and net in (words[1].upper(), words[2].upper()))
    return total


def filter_node(netlist):
    """The node of loopfilter between R and C1: a resistor's far end that carries a capacitor."""
    _, devices = subckt(netlist, "loopfilter")
    resistor_nodes = {words[i].upper() for words in devices if "res_high_po" in " ".join(words).lower()
                      for i in (1, 2)}
    capacitor_nodes = {words[i].upper() for words in devices if "cap_mim" in " ".join(words).lower()
                       for i in (1, 2)}
    inner = sorted((resistor_nodes & capacitor_nodes) - {"VCTRL", "VSS", "VDD"})
    if len(inner) != 1:
        raise BenchError(f"can't tell the C1 node of loopfilter among {inner}")
    return inner[0].lower()


def filter_resistors(netlist):
    """Instance names of the loopfilter's resistors, whose kit model has inner nodes."""
    _, devices = subckt(netlist, "loopfilter")
    found = [words[0].lower() for words in devices if "res_high_po" in " ".join(words).lower()]
    if not found:
        raise BenchError("loopfilter has no res_high_po")
    return found


# OSCILLATOR

def oscillator_points(env, tag, points, guess):
    """Frequency, differential amplitude and common mode at each (band, VCTRL) point."""
    vdd = env["vdd"]
    lines = []
    for index, (code, vctrl) in enumerate(points):
        for bit, value in zip("43210", bits(code)):
            lines.append(f"alter vb{bit} dc={value * vdd:.4f}")
        lines.append(f"alter vctrl dc={vctrl:.4f}")
        lines.append(f"tran 5p {OSC_RUN:.4g} 0 5p")
        lines.append(f"wrdata {env['folder']}/osc_{tag}_{index}.txt v(outp) v(outn)")
        lines.append("destroy all")
    text = ngspice(env, f"osc_{tag}", render("osc.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "POINTS": "\n".join(lines), "CWIRE": f"{wire_estimate():.4e}",
        "CM_P": f"{guess['cm'] + 0.05:.4f}", "CM_N": f"{guess['cm'] - 0.05:.4f}"}))
    levels = {name: printed(text, f"v({name})")[0] for name in ("vlo", "vmid", "vhi")}
    results = []
    for index, point in enumerate(points):
        table = measure.read_table(env["folder"] / f"osc_{tag}_{index}.txt", ["v(outp)", "v(outn)"])
        time, plus, minus = table["time"], table["v(outp)"], table["v(outn)"]
        late = time >= OSC_RUN - OSC_WINDOW
        rising = measure.crossings(time[late], (plus - minus)[late], 0.0, 1)
        if rising.size < 5:
            raise BenchError(f"the oscillator did not run at band {point[0]}, VCTRL {point[1]:.3f} V")
        frequency = (rising.size - 1) / (rising[-1] - rising[0])
        swing = (plus - minus)[late]
        results.append({"code": point[0], "vctrl": point[1], "f": frequency,
                        "amplitude": (swing.max() - swing.min()) / 2, "cm": float(np.mean((plus + minus)[late] / 2))})
    return levels, results


def fit_band(sweep):
    """Cubic fit of frequency against VCTRL for one band."""
    volts = np.array([point["vctrl"] for point in sweep])
    freqs = np.array([point["f"] for point in sweep])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("the band's frequency does not rise with VCTRL at every step")
    return np.polyfit(volts, freqs, 3), float(volts.min()), float(volts.max())


def lock_voltage(fit, low, high):
    """VCTRL at which the fitted band gives the target frequency, by bisection."""
    curve = np.poly1d(fit)
    if not curve(low) <= F_TARGET <= curve(high):
        raise BenchError(f"the band does not reach {F_TARGET / 1e9:.3f} GHz between {low:.3f} and {high:.3f} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) < F_TARGET else (low, middle)
    return (low + high) / 2


def frequency_expression(fit, low, high):
    """The fitted curve for a B source: the cubic inside the swept range, its tangents outside."""
    curve, slope = np.poly1d(fit), np.poly1d(fit).deriv()
    cubic = "+".join(f"({coefficient:.10e})*pwr(v(vctrl),{3 - power})" for power, coefficient in enumerate(fit))
    below = f"({curve(low):.10e})+({slope(low):.10e})*(v(vctrl)-({low:.6f}))"
    above = f"({curve(high):.10e})+({slope(high):.10e})*(v(vctrl)-({high:.6f}))"
    return f"(v(vctrl)<{low:.6f} ? {below} : (v(vctrl)>{high:.6f} ? {above} : {cubic}))"


def startup_gain(env, vmid):
    """gm Rp / 2 in band 31: gm from the pair's operating point, Rp from the tank's AC admittance."""
    devices = pair_devices(env["netlist"].read_text())
    gm_names = [f"@m.xvco.{device}.msky130_fd_pr__nfet_01v8[gm]" for device in devices]
    table = env["folder"] / "gain_ac.txt"
    wells = env["folder"] / "gain_wells.txt"
    text = ngspice(env, "gain", render("osc_gain.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "VCTRL": f"{vmid:.4f}", "CWIRE": f"{wire_estimate():.4e}",
        "PRINT_GM": "\n".join(f"print {name}" for name in gm_names),
        "F_LOW": "2e9", "F_HIGH": "6e9", "TABLE": table, "WELL_TABLE": wells}))
    gm = sum(printed(text, name)[0] for name in gm_names)
    ac = measure.read_table(table, ["real(v(outp)-v(outn))", "imag(v(outp)-v(outn))"])
    admittance = 1 / (ac["real(v(outp)-v(outn))"] + 1j * ac["imag(v(outp)-v(outn))"])
    resonance = measure.crossings(ac["time"], admittance.imag, 0.0, 1)
    if resonance.size != 1:
        raise BenchError(f"the tank's susceptance crosses zero {resonance.size} times between 2 and 6 GHz")
    conductance = float(np.interp(resonance[0], ac["time"], admittance.real))
    tank = conductance + gm / 2
    if tank <= 0:
        raise BenchError("the tank's own conductance came out negative")
    well = measure.read_table(wells, ["imag(i(vctrl))"])
    capacitance = -well["imag(i(vctrl))"] / (2 * math.pi * well["time"])
    return gm / 2 / tank, float(resonance[0]), float(np.median(capacitance))


def oscillator(env, neighbours=True, step=STEP_MAX):
    guess = {"cm": 0.6}
    coarse = [(code, 0.8 * env["vdd"] / 1.8) for code in (0, 4, 8, 12, 16, 20, 24, 28, 31)]
    levels, found = oscillator_points(env, "coarse", coarse, guess)
    vlo, vmid, vhi = levels["vlo"], levels["vmid"], levels["vhi"]

    # nearest band at VMID, from the coarse codes and then its neighbours
    codes = np.array([point["code"] for point in found])
    freqs = np.array([point["f"] for point in found])
    if np.any(np.diff(freqs) >= 0):
        raise BenchError("the coarse bands do not fall in frequency as the code rises")
    guess_code = int(round(float(np.interp(-F_TARGET, -freqs, codes))))
    near = [(code, vmid) for code in range(max(0, guess_code - 1), min(31, guess_code + 1) + 1)]
    _, around = oscillator_points(env, "near", near, guess)
    band = min(around, key=lambda point: abs(point["f"] - F_TARGET))["code"]

    # the band and its neighbours over the window
    steps = int(math.ceil((vhi - vlo) / step - 1e-9))
    volts = np.linspace(vlo, vhi, steps + 1)
    sweep_codes = [code for code in ((band - 1, band, band + 1) if neighbours else (band,)) if 0 <= code <= 31]
    points = [(code, float(v)) for code in sweep_codes for v in volts]
    _, swept = oscillator_points(env, "sweep", points, guess)
    bands = {code: [point for point in swept if point["code"] == code] for code in sweep_codes}
    fit, low, high = fit_band(bands[band])
    vlock = lock_voltage(fit, low, high)
    kvco = float(np.poly1d(fit).deriv()(vlock))
    volts = np.array([point["vctrl"] for point in bands[band]])
    slopes = np.diff([point["f"] for point in bands[band]]) / np.diff(volts)

    # the fitted lock point, run once more
    _, check = oscillator_points(env, "check", [(band, vlock)], guess)
    steady = check[0]
    return {
        "levels": levels, "band": band, "fit": fit, "fit_range": (low, high), "vlock": vlock, "kvco": kvco,
        "kvco_window": (float(slopes.min()), float(slopes.max())),
        "fit_error": abs(steady["f"] - F_TARGET), "amplitude": steady["amplitude"], "cm": steady["cm"],
        "bands": {code: [(point["vctrl"], point["f"]) for point in sweep] for code, sweep in bands.items()},
        "coarse": [(point["code"], point["f"]) for point in found],
    }


# PUMP AND FILTER

def pump_and_filter(env, vlock, well):
    table = env["folder"] / "pump_ac.txt"
    text = ngspice(env, "pump", render("pump.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "VLOCK": f"{vlock:.4f}",
        "VDD": f"{env['vdd']:.4f}", "CWELL": f"{well:.4e}", "TABLE": table}))
    idle, up, down, off = printed(text, "i(vhold)")
    icp_up, icp_down = up - idle, idle - down
    if icp_up <= 0 or icp_down <= 0:
        raise BenchError(f"the pump's currents have the wrong sign (up {icp_up:.3e} A, down {icp_down:.3e} A)")
    ac = measure.read_table(table, ["real(v(vctrl))", "imag(v(vctrl))"])
    omega = 2 * math.pi * ac["time"]
    admittance = 1 / (ac["real(v(vctrl))"] + 1j * ac["imag(v(vctrl))"])
    c2 = float(admittance.imag[-1] / omega[-1])
    series = 1 / (admittance[0] - 1j * omega[0] * c2)
    r, c1 = float(series.real), float(-1 / (omega[0] * series.imag))
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"the filter fit is not physical (R {r:.3g}, C1 {c1:.3g}, C2 {c2:.3g})")
    return {"icp_up": icp_up, "icp_down": icp_down, "icp": (icp_up + icp_down) / 2, "leak": off,
            "r": r, "c1": c1, "c2": c2}


# SETTLING RUNS

def settling_run(env, osc, pump, well, tag, error0, offset):
    """Transistor detector, pump and filter around the fitted oscillator, from a phase error and a VCTRL
    offset, against the linear model from the same start."""
    t_ref0 = 2e-9
    fb_first = t_ref0 + 50e-12 + error0
    vstart = osc["vlock"] + offset
    table = env["folder"] / f"settle_{tag}.txt"
    dev0 = -((FREF * fb_first) % 1.0)
    nodesets, uic = "", ""
    for attempt in range(3):
        log = ngspice(env, f"settle_{tag}{('', '_retry', '_uic')[attempt]}", render("settle.sp", {
            "HEADER": env["header"], "NETLIST": env["netlist"], "T_REF0": f"{t_ref0:.4g}",
            "FREQ": frequency_expression(osc["fit"], *osc["fit_range"]), "N": N, "FREF": f"{FREF:.6g}",
            "SHARP": 40, "CWELL": f"{well:.4e}", "DEV0": f"{dev0:.6f}", "NODESETS": nodesets, "UIC": uic,
            "VDD": f"{env['vdd']:.4f}",
            "VSTART": f"{vstart:.4f}", "T_STOP": f"{SETTLE_RUN:.4g}", "TABLE": table}))
        wave = measure.read_table(table, ["v(ref)", "v(fb)", "v(vctrl)"])
        if abs(wave["v(vctrl)"][0] - vstart) <= 2e-3:
            break
        if attempt == 2:
            raise BenchError(f"settle_{tag}: VCTRL starts at {wave['v(vctrl)'][0]:.4f} V, not at the .ic of "
                             f"{vstart:.4f} V, even from node sets and from uic")
        if attempt == 1:
            # Newton found no operating point from the node sets either, so the moved solution starts
            # the transient as it is
            nodesets, uic = nodesets.replace(".nodeset ", ".ic "), "uic"
            continue

        # ngspice's transient search dropped the .ic (ss_hot), so its solution goes back as node sets,
        # with the filter, VBUF and the oscillator's phase moved to their starting values
        solution = solution_names(log)
        netlist = env["netlist"].read_text()
        resistors = tuple(f"xlf.{resistor}." for resistor in filter_resistors(netlist))
        moved = {"dev": dev0, **{name: vstart for name, _ in solution
                                 if name in ("vctrl", "vbuf", f"xlf.{filter_node(netlist)}") or name.startswith(resistors)}}
        nodesets = moved_solution(solution, moved).replace(".ic ", ".nodeset ")
    half = env["vdd"] / 2
    reference = measure.crossings(wave["time"], wave["v(ref)"], half, 1)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, 1)
    times, errors = measure.phase_errors(reference, feedback, 1 / FREF)
    if times.size < 0.9 * SETTLE_RUN * FREF or np.any(np.abs(np.diff(times) * FREF - 1) > 0.01):
        raise BenchError(f"settle_{tag}: a reference edge found no feedback edge within half a period")

    # the same start in the linear model
    loop = loopmodel.Loop(icp=pump["icp"], r=pump["r"], c1=pump["c1"], c2=pump["c2"], kvco=osc["kvco"], n=N, fref=FREF)
    model_times, model_errors = loopmodel.error_response(loop, errors[0], vstart - osc["vlock"], 1 / FREF, times.size - 1)
    # a phase step is measured against its size, a frequency step against the largest error it causes
    scale = abs(error0) if error0 else float(np.max(np.abs(model_errors)))
    settled, settle_time, final = measure.settling(times, errors, SETTLE_BAND * scale, SETTLE_HOLD)
    vfinal = measure.window_mean(wave["time"], wave["v(vctrl)"], SETTLE_RUN - 100e-9, SETTLE_RUN)
    locked = settled and abs(final) <= SETTLE_FINAL_ERROR and abs(vfinal - osc["vlock"]) <= SETTLE_FINAL_VCTRL
    return {
        "locked": locked, "time": settle_time, "final": final, "vctrl_offset": vfinal - osc["vlock"],
        "peak": float(np.max(np.abs(errors))), "start": errors[0], "vstart": vstart,
        "agreement": measure.trajectory_gap(errors, model_errors, scale),
        "trace": (times, errors, model_times + times[0], model_errors),
    }


# WHOLE CHIP ON TRANSISTORS

def clock_points(rises, high, vdd, edge=100e-12):
    """Corner points of a clock whose edges start at rises and which stays high for high between them."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise, 0.0), (rise + edge, vdd), (rise + edge + high, vdd), (rise + 2 * edge + high, 0.0)]
    return points


def pwl(points, start, stop):
    """A PWL source from start to stop, with the deck's time zero at start."""
    times = np.array([time for time, _ in points] + [max(stop, points[-1][0]) + 1e-9])
    values = np.array([value for _, value in points] + [points[-1][1]])
    if np.any(np.diff(times) < 0):
        raise BenchError("the clock's corner points overlap")
    inside = (times > start) & (times < stop)
    words = [(0.0, float(np.interp(start, times, values)))]
    words += [(time - start, value) for time, value in zip(times[inside], values[inside])]
    words.append((stop - start, float(np.interp(stop, times, values))))
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in words) + ")"


def chip_deck(env, osc, node_c1, tag, sources, t_stop, initial="", alters="", uic="", snapshots=None,
              optran=OPTRAN_SHORT):
    """The whole chip with the given sources; with snapshots (times and names), every node and coil
    current is printed at each of those times."""
    vdd = env["vdd"]
    outputs = pump_outputs(env["netlist"].read_text())
    vectors = ["v(xdut.vco_p)", "v(xdut.vco_n)", "v(fb)", "v(ref)", "v(xdut.vctrl)", f"v(xdut.xlf.{node_c1})",
               "v(xdut.up)", "v(xdut.dn)", "v(xdut.clk2g_fb)", "v(xdut.xqc.div_ip)", "v(xdut.xqc.div_in)", "i(vdd)",
               *(f"v(xdut.xfbdiv.{node})" for node in TSPC_CLOCKS)]
    stops, prints = "", ""
    if snapshots is None:
        vectors += [name for name, _ in outputs]
        saves = ".save " + " ".join(vectors)
    else:
        # every node is kept, and printed at each stop before the run resumes
        times, names = snapshots
        saves = ""
        stops = "\n".join(f"stop when time={moment:.6e}" for moment in times)
        block = "let last = length(time) - 1\n" + "\n".join(
            f"print v({name})[last]" if "#" not in name else f"print {name}[last]" for name in names)
        prints = "\n".join(f"{block}\nresume" for _ in times)
    table = env["folder"] / f"chip_{tag}.txt"
    text = render("hold.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "LEVELS": ROOT / "build" / "spice",
        "STDCELLS": env["stdcells"],
        **{f"B{bit}": f"{value * vdd:.3f}" for bit, value in zip("43210", bits(osc["band"]))},
        **sources, "INITIAL": initial, "SAVES": saves, "ALTERS": alters + "\n" + stops, "UIC": uic,
        "T_STOP": f"{t_stop:.6e}", "TABLE": table, "VECTORS": " ".join(vectors), "SNAPSHOT": prints,
        "OPTRAN": optran})
    log = ngspice(env, f"chip_{tag}", text)
    wave = measure.read_table(table, vectors)
    wave["log"] = log
    wave["pump"] = sum(sign * wave[name] for name, sign in outputs) if snapshots is None else None
    return wave


def edges_of(wave, vdd):
    half = vdd / 2
    tank = wave["v(xdut.vco_p)"] - wave["v(xdut.vco_n)"]
    return {
        "oscillator": measure.crossings(wave["time"], tank, 0.0, 1),
        "oscillator_both": np.sort(np.concatenate([measure.crossings(wave["time"], tank, 0.0, 1),
                                                   measure.crossings(wave["time"], tank, 0.0, -1)])),
        "feedback": measure.crossings(wave["time"], wave["v(fb)"], half, 1),
        "reference": measure.crossings(wave["time"], wave["v(ref)"], half, 1),
        "clock": measure.crossings(wave["time"], wave["v(xdut.clk2g_fb)"], half, 1),
        "stages": [measure.crossings(wave["time"], wave[f"v(xdut.xfbdiv.{node})"], half, 1) for node in TSPC_CLOCKS],
        "divider": np.sort(np.concatenate([
            measure.crossings(wave["time"], wave["v(xdut.xqc.div_ip)"] - wave["v(xdut.xqc.div_in)"], 0.0, 1),
            measure.crossings(wave["time"], wave["v(xdut.xqc.div_ip)"] - wave["v(xdut.xqc.div_in)"], 0.0, -1)])),
    }


def solution_names(log):
    """Node and branch names of the 'Initial Transient Solution' table that ngspice prints before a transient."""
    table = log.split("Initial Transient Solution", 1)
    if len(table) < 2:
        raise BenchError("ngspice printed no initial transient solution")
    lines = table[1].splitlines()
    header = next((index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]), None)
    if header is None:
        raise BenchError("the initial transient solution has no node table")
    found = []
    for line in lines[header + 2:]:
        words = line.split()
        if len(words) != 2:
            break
        float(words[1])
        found.append((words[0], float(words[1])))
    if len(found) < 100:
        raise BenchError(f"the initial transient solution holds only {len(found)} entries")
    return found


def last_point(log, names, index):
    """Every node voltage and coil current that the index-th snapshot prints, by name."""
    found = {}
    for name in names:
        values = printed(log, f"v({name})[last]" if "#" not in name else f"{name}[last]")
        if len(values) <= index:
            raise BenchError(f"snapshot {index} holds no value of {name}")
        found[name] = values[index]
    return found


def warm_start(env, osc, node_c1, sources):
    """The start that honours the warm start's .ic (initial lines, alters and uic), the names of every
    node and branch, and the first FB edge.

    Where the operating point with the .ic does not converge (ff_cold), a transient search with the coil
    damped finds the bias, and the probe starts by uic from that search's solution, with the .ic nodes
    and the filter moved to their .ic values and the coil carrying the current that the tank's step
    implies.
    """
    start, names = {"initial": osc["ics"], "alters": "", "uic": ""}, None
    for attempt in range(2):
        probe = chip_deck(env, osc, node_c1, f"probe{attempt}", sources, PROBE_RUN, **start)
        differential = probe["v(xdut.vco_p)"][0] - probe["v(xdut.vco_n)"][0]
        if abs(probe["v(xdut.vctrl)"][0] - osc["vlock"]) < 2e-3 and abs(differential - 2 * osc["kick"]) < 0.4 * osc["kick"]:
            feedback = measure.crossings(probe["time"], probe["v(fb)"], env["vdd"] / 2, 1)
            if feedback.size == 0:
                raise BenchError(f"no FB edge in the first {PROBE_RUN * 1e9:.1f} ns of the warm start")
            clearing = detector_clearing(probe, env["vdd"], float(feedback[0]))
            names = names or [name for name, _ in solution_names(probe["log"])]
            return start, names, float(feedback[0]), clearing
        if attempt:
            break

        # The transient search leaves VCTRL where the pump drove it, so the filter's nodes and the pump's
        # buffered copy are moved to the lock voltage as well. Newton fails from this solution with the
        # tank's step held (ff_cold), even as node sets, hence uic.
        netlist = env["netlist"].read_text()
        search = chip_deck(env, osc, node_c1, "search", sources, 10e-12, initial=osc["ics"],
                           alters=coil_damping(netlist), optran=OPTRAN_DAMPED)
        solution = solution_names(search["log"])
        resistors = tuple(f"xdut.xlf.{resistor}." for resistor in filter_resistors(netlist))
        moved = {**initial_values(osc["ics"]),
                 **{name: osc["vlock"] for name, _ in solution
                    if name in ("xdut.vbuf", f"xdut.xlf.{node_c1}") or name.startswith(resistors)}}
        coils = coil_signs(netlist)
        currents = {name.split("#")[0]: coils[name.split("#")[0].split(".")[-1]] * osc["coil_current"]
                    for name, _ in solution if name.startswith("l.xdut.xcoil.") and name.endswith("#branch")}
        if len(currents) != len(coils):
            raise BenchError("the transient search's solution does not hold every coil current")
        start = {"initial": moved_solution(solution, moved),
                 "alters": "\n".join(f"alter @{name}[ic] = {value:.6g}" for name, value in currents.items()),
                 "uic": "uic"}
        names = [name for name, _ in solution]
    raise BenchError("the warm start did not take, from the .ic or by uic from ngspice's own solution")


def detector_clearing(probe, vdd, first):
    """Whether the warm-up needs REF's clearing pulse: True where the operating point left a detector
    output set, which the pulse cleared, and False where the detector started clear and the pulse itself
    set UP until the first FB edge."""
    time, half = probe["time"], vdd / 2
    held = (probe["v(xdut.up)"] > half) | (probe["v(xdut.dn)"] > half)
    quiet = (time >= CLEAR_RISE + CLEAR_SPAN) & (time < first)
    if not np.any(held[quiet]):
        return True
    if np.any(held[time < CLEAR_RISE]) or np.any(probe["v(xdut.dn)"][time < first] > half):
        raise BenchError("the detector did not clear on REF's first edge in the warm start's probe")
    return False


def coil_signs(netlist):
    """For each inductor of coil_pi, +1 where a current from P to N through the coil flows from its first
    node to its second, -1 where it flows the other way."""
    _, devices = subckt(netlist, "coil_pi")
    signs = {}
    for words in devices:
        if words[0][0].lower() != "l":
            continue
        ends = (words[1].upper(), words[2].upper())
        if "P" in ends:
            signs[words[0].lower()] = 1 if ends[0] == "P" else -1
        elif "N" in ends:
            signs[words[0].lower()] = 1 if ends[1] == "N" else -1
        else:
            raise BenchError(f"coil_pi's {words[0]} touches neither P nor N")
    if not signs:
        raise BenchError("coil_pi has no inductor")
    return signs


def initial_values(text):
    """Node voltages of .ic lines, by node name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".ic":
            continue
        for word in words[1:]:
            match = re.fullmatch(r"v\(([^()=]+)\)=([-+0-9.eE]+)", word)
            if not match:
                raise BenchError(f"can't read the initial condition {word}")
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError("no initial condition to read")
    return found


def moved_solution(solution, moved):
    """.ic lines for every node of a solution, with the nodes in moved set to their own values."""
    names = {name for name, _ in solution}
    missing = sorted(set(moved) - names)
    if missing:
        raise BenchError(f"the solution has no node {missing[0]}")
    nodes = [(name, moved.get(name, value)) for name, value in solution if "#" not in name]
    return "\n".join(".ic " + " ".join(f"v({name})={value:.6g}" for name, value in nodes[index:index + 8])
                     for index in range(0, len(nodes), 8))


def warm_up(env, osc, node_c1, run, strobe_w):
    """Run in lock from the .ic start: the pump enabled and REF placed on FB's edges. A snapshot of every
    node is taken at the first of its stops where FB is low and its next edge is well away."""
    vdd = env["vdd"]
    coil_l, coil_r = coil_values(env["netlist"].read_text())
    # A differential step at the operating point leaves the coil carrying a DC current; choose it to
    # equal the steady tank's peak current, so the tank starts near its final amplitude.
    peak_current = osc["amplitude"] / (2 * math.pi * F_TARGET * coil_l)
    kick = peak_current * coil_r / 2
    # The detector's outputs start low: with the pump enabled, Newton finds no operating point where a
    # wiring change leaves them free.
    osc = dict(osc, kick=kick, coil_current=peak_current,
               ics=f".ic v(xdut.vctrl)={osc['vlock']:.4f} v(xdut.vco_p)={osc['cm'] + kick:.4f} "
                   f"v(xdut.vco_n)={osc['cm'] - kick:.4f}\n"
                   f".ic v(xdut.up)=0 v(xdut.dn)=0 v(xdut.upb)={vdd:.3f} v(xdut.dnb)={vdd:.3f}")
    # The operating point can leave a detector output set, which would pull VCTRL for up to an FB
    # period. REF's first edge clears it, so the probe holds VCTRL until its first FB edge.
    probe = logic_sources(vdd, 0.0, PROBE_RUN, strobe_w, clearing=[CLEAR_RISE])
    start, names, first, needed = warm_start(env, osc, node_c1, probe)

    # REF follows the first FB edge at the reference period, so the detector sees little error and the
    # pump's bias is in its steady state from the operating point on
    clearing, reference = reference_plan(first, run, needed)
    stops = run - SNAPSHOT_SPACING * np.arange(SNAPSHOTS, 0, -1)
    wave = chip_deck(env, osc, node_c1, "warm", logic_sources(vdd, 0.0, run, strobe_w, reference, clearing=clearing),
                     run, initial=start["initial"], alters=start["alters"], uic=start["uic"], snapshots=(stops, names))
    if abs(wave["v(xdut.vctrl)"][0] - osc["vlock"]) > 2e-3:
        raise BenchError(f"the warm-up started with VCTRL at {wave['v(xdut.vctrl)'][0]:.4f} V, not at the .ic")
    early = wave["time"] < first
    if not clearing and (np.any(wave["v(xdut.up)"][early] > vdd / 2) or np.any(wave["v(xdut.dn)"][early] > vdd / 2)):
        raise BenchError("a detector output rose before the first FB edge of a warm-up without the clearing pulse")
    edges = edges_of(wave, vdd)
    falling = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, -1)
    index = next((index for index, moment in enumerate(stops)
                  if measure.edges_in(edges["feedback"], 0.0, moment).size >= 2 and measure.edges_in(falling, 0.0, moment).size
                  and measure.latest_before(falling, moment) > measure.latest_before(edges["feedback"], moment)
                  and moment - measure.latest_before(falling, moment) >= 0.3e-9
                  and measure.next_edges(edges["feedback"], moment, 1)[0] - moment >= 2e-9), None)
    if index is None:
        raise BenchError("no snapshot of the warm-up lies between FB edges")
    moment = float(stops[index])
    state = last_point(wave["log"], names, index)

    # The filter is placed at rest at the lock voltage, each node shifted by its distance from the lock
    # voltage averaged over the last 2 GHz periods, so the tank's ripple on VCTRL is kept. The tank's
    # start steps the wells' charge onto C2, which would share it with C1 over several R C2.
    vctrl = wave["v(xdut.vctrl)"]
    target, offset = chip_lock_voltage(osc, edges["oscillator"], wave["time"], vctrl, moment - CHIP_WINDOW, moment)
    shift = {"xdut.vctrl": target - measure.window_mean(wave["time"], vctrl, moment - 1e-9, moment),
             f"xdut.xlf.{node_c1}": target - measure.window_mean(
                 wave["time"], wave[f"v(xdut.xlf.{node_c1})"], moment - 1e-9, moment)}
    resistors = tuple(f"xdut.xlf.{name}." for name in filter_resistors(env["netlist"].read_text()))
    inner = {name: min(shift, key=lambda node: abs(state[name] - state[node]))
             for name in state if name.startswith(resistors)}
    for name in list(shift) + list(inner):
        state[name] += shift[inner.get(name, name)]
    drift = abs(measure.window_mean(wave["time"], vctrl, moment - 1e-9, moment)
                - measure.window_mean(wave["time"], vctrl, moment - 9e-9, moment - 8e-9))
    return {"state": state, "wave": wave, "edges": edges, "drift": drift, "run": moment,
            "shift": shift["xdut.vctrl"], "vlock": target, "chip_offset": offset}


def chip_lock_voltage(osc, oscillator_edges, time, vctrl, start, stop):
    """The whole chip's own lock voltage, from its tank frequency and mean VCTRL over start to stop.

    The oscillator deck measures each point a few ns after its start, while the tank's bias network is
    still settling, and the whole chip runs 15 to 21 MHz away from that fit after its longer warm-up. The
    fit shifted by the chip's distance from it at its own VCTRL gives the chip's lock voltage. The
    baseline then judges the result against 4.000 GHz.
    """
    edges = measure.edges_in(oscillator_edges, start, stop)
    if edges.size < 9:
        raise BenchError(f"only {edges.size} tank edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    level = measure.window_mean(time, vctrl, edges[0], edges[-1])
    offset = frequency - float(np.poly1d(osc["fit"])(level))
    shifted = np.array(osc["fit"], float)
    shifted[-1] += offset
    return lock_voltage(shifted, *osc["fit_range"]), offset


def reference_plan(first, run, needed=True):
    """REF's rises for a warm-up of length run whose first FB edge is at first: a short clearing pulse
    at CLEAR_RISE where needed, and a rise REF_LAG after each FB edge. An FB edge before CLEAR_RISE takes
    the clearing pulse as its REF edge, and a REF edge within CLEAR_SPAN clears the detector itself."""
    if not (math.isfinite(first) and 0.0 <= first < PROBE_RUN and run > first):
        raise BenchError(f"no warm-up plan for a first FB edge at {first:.4g} s and a run of {run:.4g} s")
    locked = first + REF_LAG - REF_EDGE / 2 + np.arange(int(run * FREF) + 2) / FREF
    clearing = [CLEAR_RISE]
    if not needed:
        clearing = []
    elif locked[0] < CLEAR_RISE:
        locked = locked[1:]
    elif locked[0] < CLEAR_RISE + CLEAR_SPAN:
        clearing = []
    return clearing, [float(rise) for rise in locked]


def logic_sources(vdd, start, stop, strobe_w, reference=(), disable=None, clearing=()):
    """Sources of the logic clocks, the pump enable and REF, from start to stop of the warm-up's time.
    EN is high from the start, and falls at disable if given. REF has a short pulse at each clearing
    rise and a normal one at each reference rise."""
    strobe_q = clock_points(np.arange(STROBE_Q_FIRST, stop + STROBE_Q_PERIOD, STROBE_Q_PERIOD), STROBE_HIGH, vdd)
    window = clock_points([strobe_w], STROBE_HIGH, vdd)
    enable = [(0.0, vdd)] if disable is None else [(0.0, vdd), (disable, vdd), (disable + ENABLE_RAMP, 0.0)]
    return {"STROBE_Q": pwl(strobe_q, start, stop), "STROBE_W": pwl(window, start, stop),
            "EN": pwl(enable, start, stop),
            "REFERENCE": f"Vref refs 0 {pwl(reference_points(clearing, reference, vdd), start, stop)}\nRref refs ref 50"}


def reference_points(clearing, reference, vdd):
    points = clock_points(clearing, CLEAR_HIGH, vdd) + clock_points(reference, REF_HIGH, vdd)[1:]
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError("REF's clearing pulse overlaps its first reference edge")
    return points


def restart_deck(env, osc, node_c1, warm, tag, stop, strobe_w, reference=(), disable=None):
    """The chip from the warm-up's snapshot, times in the warm-up's time; returns a waveform on that time."""
    start = warm["run"]
    nodes = [(name, value) for name, value in warm["state"].items() if "#" not in name]
    coils = [(name.split("#")[0], value) for name, value in warm["state"].items() if name.startswith("l.")]
    initial = "\n".join(".ic " + " ".join(f"v({name})={value:.10g}" for name, value in nodes[index:index + 8])
                        for index in range(0, len(nodes), 8))
    alters = "\n".join(f"alter @{name}[ic] = {value:.10g}" for name, value in coils)
    sources = logic_sources(env["vdd"], start, stop, strobe_w, reference, disable)
    wave = chip_deck(env, osc, node_c1, tag, sources, stop - start, initial=initial, alters=alters, uic="uic")
    wave["time"] = wave["time"] + start
    jump = abs(wave["v(xdut.vctrl)"][0] - warm["state"]["xdut.vctrl"])
    if jump > 0.2e-3:
        raise BenchError(f"{tag}: VCTRL starts {jump * 1e3:.2f} mV away from the snapshot")
    return wave


def plan_cycles(warm, cycles, sign):
    """REF edges placed HOLD_OFFSET after (sign +1) or before the feedback edges that follow the snapshot;
    sign 0 keeps REF on FB, as in the warm-up."""
    first = measure.next_edges(warm["edges"]["feedback"], warm["run"] + HOLD_OFFSET + REF_EDGE, 1)[0]
    regular = first + (sign * HOLD_OFFSET if sign else REF_LAG) + np.arange(cycles + 1) / FREF
    return {"reference": list(regular - REF_EDGE / 2), "first": first, "stop": first + cycles / FREF + 0.8e-9}


def cycle_run(env, osc, pump, node_c1, wave, baseline, plan, tag, cycles, start):
    """Figures of one pump-on run against the pump-off baseline from the same snapshot. start holds the
    pump's charge in lock as an error and the baseline's frequency as a VCTRL offset, for the model."""
    vdd, period = env["vdd"], 1 / FREF
    edges = edges_of(wave, vdd)
    reference = measure.edges_in(edges["reference"], plan["first"] - 1e-9, plan["stop"])[:cycles + 1]
    if reference.size != cycles + 1:
        raise BenchError(f"{tag}: {reference.size} REF edges in the window instead of {cycles + 1}")
    feedback = measure.nearest_edges(edges["feedback"], reference, period / 2)
    base_feedback = measure.nearest_edges(baseline["edges"]["feedback"], feedback, period / 4)
    errors = feedback - reference
    counts = measure.cycles_per_period(edges["oscillator"], feedback)

    # The span of the feedback edges against the baseline, and the model's for the same start. The pump
    # acts on the error plus its own offset, and the baseline drifts at its own frequency.
    loop = loopmodel.Loop(icp=pump["icp"], r=pump["r"], c1=pump["c1"], c2=pump["c2"], kvco=osc["kvco"], n=N, fref=FREF)
    _, pumped = loopmodel.error_response(loop, errors[0] + start["offset"], start["vctrl"], period, cycles)
    _, drifting = loopmodel.error_response(dataclasses.replace(loop, icp=0.0), errors[0], start["vctrl"], period, cycles)
    change = (feedback[-1] - feedback[0]) - (base_feedback[-1] - base_feedback[0])
    predicted = (pumped[-1] - pumped[0]) - (drifting[-1] - drifting[0])

    # filter voltages averaged over two 2 GHz periods before the first and the last comparison
    begin = min(reference[0], feedback[0]) - 0.3e-9
    end = min(reference[-1], feedback[-1]) - 0.3e-9
    means = {}
    for name, source in (("run", wave), ("base", baseline["wave"])):
        means[name] = [tuple(measure.window_mean(source["time"], source[vector], moment - 1e-9, moment)
                             for moment in (begin, end))
                       for vector in (f"v(xdut.xlf.{node_c1})", "v(xdut.vctrl)")]
    charge = measure.filter_charge(pump["c1"], pump["c2"], means["run"], means["base"])
    ratio = measure.charge_ratio(charge, pump["icp"], errors[:-1])
    step = means["run"][1][0] - means["base"][1][0]

    # the detector must be idle from the snapshot to the first comparison
    quiet = wave["time"] <= begin
    idle = bool(np.all(wave["v(xdut.up)"][quiet] < vdd / 2) and np.all(wave["v(xdut.dn)"][quiet] < vdd / 2))

    # the pump's own charge from its output devices, and the supply
    window = (wave["time"] >= begin) & (wave["time"] <= end)
    pump_charge = float(np.trapezoid(wave["pump"][window], wave["time"][window]))
    power = -vdd * measure.window_mean(wave["time"], wave["i(vdd)"], begin, end)
    return {"errors": errors, "counts": counts, "change": change, "predicted": predicted, "charge": charge,
            "ratio": ratio, "step": step, "idle": idle, "pump_charge": pump_charge, "power": power}


def cycles_from_snapshot(env, osc, pump, node_c1, cycles, warm_run, signs, offset=True):
    """Warm-up, then a pump-off baseline and the pump-on runs, all from its snapshot at once. Without
    offset the model's start leaves out the pump's charge in lock."""
    # one window strobe in the middle of the cycles, as the logic gives once a microsecond
    strobe_w = warm_run + 5e-9 + cycles / 2 / FREF
    warm = warm_up(env, osc, node_c1, warm_run, strobe_w)
    plans = {tag: plan_cycles(warm, cycles, sign) for tag, sign in signs}
    stop = max(plan["stop"] for plan in plans.values())
    for plan in plans.values():
        plan["stop"] = stop
    with ThreadPoolExecutor(max_workers=len(plans) + 1) as pool:
        # the baseline keeps REF on FB, so the detector holds neither output, and disables the pump
        base_plan = plan_cycles(warm, cycles, 0)
        jobs = {"baseline": pool.submit(restart_deck, env, osc, node_c1, warm, "baseline", stop, strobe_w,
                                        base_plan["reference"], warm["run"] + 0.2e-9)}
        for tag, plan in plans.items():
            jobs[tag] = pool.submit(restart_deck, env, osc, node_c1, warm, tag, stop, strobe_w, plan["reference"])
        waves = {tag: job.result() for tag, job in jobs.items()}
    baseline = {"wave": waves["baseline"], "edges": edges_of(waves["baseline"], env["vdd"])}

    # the baseline's span and its own VCTRL drift over the window
    first = min(plan["first"] for plan in plans.values())
    feedback = measure.edges_in(baseline["edges"]["feedback"], first - 1e-9, stop)[:cycles + 1]
    if feedback.size != cycles + 1:
        raise BenchError(f"baseline: {feedback.size} feedback edges in the window instead of {cycles + 1}")
    wave = baseline["wave"]
    means = [measure.window_mean(wave["time"], wave["v(xdut.vctrl)"], moment - 1e-9, moment)
             for moment in np.arange(first, feedback[-1], 1 / FREF)]
    base = {"span": feedback[-1] - feedback[0], "drift": max(means) - min(means),
            "counts": measure.cycles_per_period(baseline["edges"]["oscillator"], feedback)}

    # the pump's charge a cycle while the warm-up is held in lock, beyond what its error owes
    lock = pump_offset(warm, pump, node_c1) if offset else 0.0
    frequency = -(base["span"] / cycles * FREF - 1) * F_TARGET
    start = {"offset": lock, "vctrl": frequency / osc["kvco"]}
    runs = {tag: cycle_run(env, osc, pump, node_c1, waves[tag], baseline, plan, tag, cycles, start)
            for tag, plan in plans.items()}
    base.update(offset=lock, frequency=frequency)
    return warm, base, runs


def pump_offset(warm, pump, node_c1, cycles=2):
    """Filter charge a cycle over the warm-up's last whole cycles, less what their mean error owes, as
    an error in seconds."""
    wave = warm["wave"]
    reference = measure.edges_in(measure.crossings(wave["time"], wave["v(ref)"], wave["v(ref)"].max() / 2, 1),
                                 2e-9, warm["run"])[-cycles - 1:]
    if reference.size < 2:
        raise BenchError("the warm-up holds too few REF edges before the snapshot")
    cycles = reference.size - 1
    feedback = measure.nearest_edges(warm["edges"]["feedback"], reference, 0.5 / FREF)
    moments = reference - 0.3e-9
    volts = [tuple(measure.window_mean(wave["time"], wave[vector], moment - 1e-9, moment) for moment in moments[[0, -1]])
             for vector in (f"v(xdut.xlf.{node_c1})", "v(xdut.vctrl)")]
    charge = measure.filter_charge(pump["c1"], pump["c2"], volts, [(0.0, 0.0), (0.0, 0.0)]) / cycles
    return charge / pump["icp"] - float(np.mean((feedback - reference)[:-1]))


def coil_damping(netlist):
    """Alters that raise each series resistor of coil_pi to DAMPING, so that the tank cannot start."""
    _, devices = subckt(netlist, "coil_pi")
    resistors = [words[0].lower() for words in devices if words[0][0].lower() == "r"
                 and "VSS" not in (words[1].upper(), words[2].upper())]
    if not resistors:
        raise BenchError("coil_pi has no series resistor")
    return "\n".join(f"alter @r.xdut.xcoil.{name}[resistance] = {DAMPING:g}" for name in resistors)


def coil_values(netlist):
    """Total series inductance and resistance of coil_pi from P to N."""
    _, devices = subckt(netlist, "coil_pi")
    inductance = sum(spice_number(words[3]) for words in devices if words[0][0].lower() == "l")
    resistance = sum(spice_number(words[3]) for words in devices if words[0][0].lower() == "r"
                     and "VSS" not in (words[1].upper(), words[2].upper()))
    if inductance <= 0 or resistance <= 0:
        raise BenchError("coil_pi has no series L and R")
    return inductance, resistance


def spice_number(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", word.strip("{}'").lower())
    if not match:
        raise BenchError(f"not a number: {word}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


# MAIN

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicebench.print_cpu()


def wake(env, osc, pump, node_c1):
    """Three reference cycles from the warm start with REF late, judged at VCTRL and at FB."""
    # the short warm-up holds too few whole cycles in lock to measure the pump's offset
    warm, base, runs = cycles_from_snapshot(env, osc, pump, node_c1, WAKE_CYCLES, WAKE_WARM, RUNS[:1], offset=False)
    run = runs["late_ref"]
    moved = run["change"] * run["predicted"] > 0 and abs(run["change"]) >= 0.5 * abs(run["predicted"])
    wired = run["ratio"] >= HOLD_CHARGE_RATIO and moved and run["idle"]
    figures = {"band": osc["band"], "vlock_v": osc["vlock"], "kvco_mhz_per_v": osc["kvco"] / 1e6,
               "icp_ua": pump["icp"] * 1e6}
    figures.update({f"wake_error_c{index}_ps": error * 1e12 for index, error in enumerate(run["errors"])})
    figures.update({
        "wake_filter_charge_fc": run["charge"] * 1e15, "wake_charge_ratio": run["ratio"],
        "wake_pump_charge_fc": run["pump_charge"] * 1e15, "wake_vctrl_step_mv": run["step"] * 1e3,
        "wake_fb_shift_ps": run["change"] * 1e12, "wake_model_fb_shift_ps": run["predicted"] * 1e12,
        "wake_baseline_frequency_error_mhz": base["frequency"] / 1e6,
        "wake_chip_offset_mhz": warm["chip_offset"] / 1e6, "wake_chip_vlock_v": warm["vlock"],
        "wake_wired": int(wired)})
    print_figures(figures)


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if bench not in ("loop", "wake"):
        raise BenchError(f"no bench {bench}; loop or wake")
    env = environment()
    node_c1 = filter_node(env["netlist"].read_text())

    if bench == "wake":
        osc = oscillator(env, neighbours=False, step=WAKE_STEP)
        _, _, well = startup_gain(env, osc["levels"]["vmid"])
        wake(env, osc, pump_and_filter(env, osc["vlock"], well), node_c1)
        return

    osc = oscillator(env)
    gain, f_gain, well = startup_gain(env, osc["levels"]["vmid"])
    pump = pump_and_filter(env, osc["vlock"], well)

    # the settling runs and the whole chip's runs are independent, one ngspice each
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {"phase": pool.submit(settling_run, env, osc, pump, well, "phase", SETTLE_ERROR0, 0.0),
                "frequency": pool.submit(settling_run, env, osc, pump, well, "frequency", 0.0, SETTLE_OFFSET)}
        warm, base, runs = cycles_from_snapshot(env, osc, pump, node_c1, HOLD_CYCLES, WARM_RUN, RUNS)
        settles = {tag: job.result() for tag, job in jobs.items()}

    edges = warm["edges"]
    chain = [edges["feedback"], *edges["stages"][::-1], edges["clock"], edges["divider"], edges["oscillator_both"]]
    delay = measure.chain_delay(chain, float(edges["feedback"][-1]))
    span_error = base["span"] - HOLD_CYCLES / FREF
    judged = {tag: {
        "agrees": run["change"] * run["predicted"] > 0
        and abs(run["change"] - run["predicted"]) <= HOLD_AGREEMENT / 100 * abs(run["predicted"]),
        "charge": run["ratio"] >= HOLD_CHARGE_RATIO, "quiet": abs(run["step"]) <= HOLD_FLAT and run["idle"],
        "counts": run["counts"] == [N] * HOLD_CYCLES} for tag, run in runs.items()}
    hold = (all(all(parts.values()) for parts in judged.values()) and abs(span_error) <= HOLD_SPAN_ERROR
            and warm["drift"] <= HOLD_FLAT and base["counts"] == [N] * HOLD_CYCLES)

    figures = {
        "band": osc["band"], "vlock_v": osc["vlock"], "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "kvco_window_min_mhz_per_v": osc["kvco_window"][0] / 1e6, "kvco_window_max_mhz_per_v": osc["kvco_window"][1] / 1e6,
        "lock_fit_error_mhz": osc["fit_error"] / 1e6, "tank_amplitude_v": osc["amplitude"],
        "startup_gain": gain, "startup_band_ghz": f_gain / 1e9, "vctrl_well_pf": well * 1e12,
        "icp_up_ua": pump["icp_up"] * 1e6, "icp_down_ua": pump["icp_down"] * 1e6,
        "filter_r_kohm": pump["r"] / 1e3, "filter_c1_pf": pump["c1"] * 1e12, "filter_c2_pf": pump["c2"] * 1e12,
        "divider_delay_ps": delay * 1e12,
    }
    for tag, settle in settles.items():
        figures.update({
            f"settle_{tag}_locked": int(settle["locked"]), f"settle_{tag}_time_us": settle["time"] * 1e6,
            f"settle_{tag}_start_error_ps": settle["start"] * 1e12, f"settle_{tag}_start_vctrl_v": settle["vstart"],
            f"settle_{tag}_peak_error_ps": settle["peak"] * 1e12, f"settle_{tag}_final_error_ps": settle["final"] * 1e12,
            f"settle_{tag}_final_vctrl_offset_mv": settle["vctrl_offset"] * 1e3,
            f"settle_{tag}_model_gap_pct": settle["agreement"]})
    figures.update({
        "settle_locked": int(all(settle["locked"] for settle in settles.values())),
        "step_agreement_pct": max(settle["agreement"] for settle in settles.values()),
        "hold_warm_vctrl_drift_mv": warm["drift"] * 1e3, "hold_baseline_vctrl_drift_mv": base["drift"] * 1e3,
        "hold_baseline_span_error_ps": span_error * 1e12,
        "hold_baseline_frequency_error_mhz": base["frequency"] / 1e6, "hold_pump_offset_ps": base["offset"] * 1e12,
        "hold_snapshot_vctrl_shift_mv": warm["shift"] * 1e3,
        "hold_chip_offset_mhz": warm["chip_offset"] / 1e6, "hold_chip_vlock_v": warm["vlock"]})
    for tag, run in runs.items():
        figures.update({f"hold_error_{tag}_c{index}_ps": error * 1e12 for index, error in enumerate(run["errors"])})
        figures.update({
            f"hold_vctrl_step_{tag}_mv": run["step"] * 1e3, f"hold_detector_idle_{tag}": int(run["idle"]),
            f"hold_span_change_{tag}_ps": run["change"] * 1e12, f"hold_model_span_change_{tag}_ps": run["predicted"] * 1e12,
            f"hold_span_gap_{tag}_pct": abs(run["change"] - run["predicted"]) / abs(run["predicted"]) * 100,
            f"hold_span_agrees_{tag}": int(judged[tag]["agrees"]),
            f"hold_filter_charge_{tag}_fc": run["charge"] * 1e15, f"hold_charge_ratio_{tag}": run["ratio"],
            f"hold_pump_charge_{tag}_fc": run["pump_charge"] * 1e15,
            f"hold_counts_right_{tag}": int(judged[tag]["counts"])})
    figures.update({
        "hold_worst_count": max((count for run in runs.values() for count in run["counts"]), key=lambda count: abs(count - N)),
        "hold_locked": int(hold), "power_mw": runs["late_ref"]["power"] * 1e3})
    print_figures(figures)

    times, errors, model_times, model_errors = settles["phase"]["trace"]
    codes = sorted(osc["bands"])
    np.savez(env["folder"] / "loop_traces.npz", settle_time=times, settle_error=errors, model_time=model_times,
             model_error=model_errors, band_codes=np.array(codes), lock_band=osc["band"], vlock=osc["vlock"],
             band_vctrl=np.array([[v for v, _ in osc["bands"][code]] for code in codes]),
             band_freq=np.array([[f for _, f in osc["bands"][code]] for code in codes]),
             corner=env["corner"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
