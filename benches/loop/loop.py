#!/usr/bin/env python3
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
OSC_RUN = 8e-9            # s, each oscillator point
OSC_WINDOW = 4e-9         # s, measured at the end of each point
SETTLE_RUN = 4.5e-6
SETTLE_ERROR0 = 1e-9      # s, feedback edge late against REF at the start
SETTLE_BAND = 0.02        # of the starting error
SETTLE_HOLD = 1e-6
HOLD_OFFSET = 200e-12     # s, REF placed either side of the first feedback edge
HOLD_SEARCH = 18e-9       # s, first pass with the pump off
HOLD_SETTLED = 8e-9       # s, the tank and dividers have settled by then
HOLD_CYCLES = 10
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


def oscillator(env):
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
    steps = int(math.ceil((vhi - vlo) / STEP_MAX - 1e-9))
    volts = np.linspace(vlo, vhi, steps + 1)
    sweep_codes = [code for code in (band - 1, band, band + 1) if 0 <= code <= 31]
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


# SETTLING RUN

def settling_run(env, osc, pump, well, delay):
    t_ref0 = 2e-9
    fb_first = t_ref0 + 50e-12 + SETTLE_ERROR0
    dev0 = -((FREF * (fb_first - delay)) % 1.0)
    vstart = osc["levels"]["vmid"]
    table = env["folder"] / "settle.txt"
    ngspice(env, "settle", render("settle.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "T_REF0": f"{t_ref0:.4g}",
        "FREQ": frequency_expression(osc["fit"], *osc["fit_range"]), "N": N, "FREF": f"{FREF:.6g}",
        "SHARP": 40, "TD": f"{delay:.4e}", "CWELL": f"{well:.4e}", "DEV0": f"{dev0:.6f}",
        "VSTART": f"{vstart:.4f}", "T_STOP": f"{SETTLE_RUN:.4g}", "TABLE": table}))
    wave = measure.read_table(table, ["v(ref)", "v(fb)", "v(vctrl)"])
    half = env["vdd"] / 2
    reference = measure.crossings(wave["time"], wave["v(ref)"], half, 1)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, 1)
    times, errors = measure.phase_errors(reference, feedback, 1 / FREF)
    if times.size < 0.9 * SETTLE_RUN * FREF:
        raise BenchError(f"only {times.size} reference edges found a feedback edge within half a period")
    band = SETTLE_BAND * abs(errors[0])
    settled, settle_time, final = measure.settling(times, errors, band, SETTLE_HOLD)

    # the same start in the linear model
    loop = loopmodel.Loop(icp=pump["icp"], r=pump["r"], c1=pump["c1"], c2=pump["c2"], kvco=osc["kvco"], n=N, fref=FREF)
    model_times, model_errors = loopmodel.error_response(loop, errors[0], vstart - osc["vlock"], 1 / FREF, times.size - 1)
    _, model_time, _ = measure.settling(model_times, model_errors, band, SETTLE_HOLD)
    peak, model_peak = float(np.max(np.abs(errors))), float(np.max(np.abs(model_errors)))
    return {
        "locked": settled, "time": settle_time, "final": final, "peak": peak, "model_peak": model_peak,
        "model_time": model_time, "agreement": measure.agreement_pct([peak, settle_time], [model_peak, model_time]),
        "trace": (times, errors, model_times + times[0], model_errors),
    }


# TEN CYCLES ON TRANSISTORS

def hold_deck(env, osc, node_c1, t_en, t_ref0, t_stop, table, nodesets):
    vdd, vlock, kick = env["vdd"], osc["vlock"], osc["kick"]
    outputs = pump_outputs(env["netlist"].read_text())
    # The divider and the converters are left to their operating point: an .ic on the divider would
    # charge the converters' coupling capacitors and skew the first cycles.
    ics = [f"v(xdut.vctrl)={vlock:.4f}", f"v(xdut.vco_p)={osc['cm'] + kick:.4f}", f"v(xdut.vco_n)={osc['cm'] - kick:.4f}"]
    vectors = ["v(xdut.vco_p)", "v(xdut.vco_n)", "v(fb)", "v(ref)", "v(xdut.vctrl)", f"v(xdut.xlf.{node_c1})",
               "v(xdut.clk2g_fb)", "v(xdut.xqc.div_ip)", "v(xdut.xqc.div_in)", "i(vdd)",
               *(f"v(xdut.xfbdiv.{node})" for node in TSPC_CLOCKS), *(name for name, _ in outputs)]
    band_bits = bits(osc["band"])
    text = render("hold.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "LEVELS": ROOT / "build" / "spice",
        "STDCELLS": env["stdcells"],
        **{f"B{bit}": f"{value * vdd:.3f}" for bit, value in zip("43210", band_bits)},
        "T_EN": f"{t_en:.4e}", "T_REF0": f"{t_ref0:.4e}", "ICS": " ".join(ics), "SAVES": " ".join(vectors),
        "T_STOP": f"{t_stop:.4e}", "TABLE": table, "VECTORS": " ".join(vectors), "NODESETS": nodesets})
    return text, vectors, outputs


def initial_solution(log):
    """Node voltages from the 'Initial Transient Solution' table that ngspice prints before a transient."""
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
        if "#" not in words[0]:
            found.append((words[0], float(words[1])))
    if len(found) < 100:
        raise BenchError(f"the initial transient solution holds only {len(found)} node voltages")
    return found


def warm_start(env, osc, node_c1):
    """Node sets that let Newton honour the warm start's .ic, or none where it needs no help.

    Where the operating point with the .ic does not converge, ngspice falls back to a transient search
    that drops the .ic. Its solution is then passed back as .nodeset, from which Newton converges with
    the .ic in place.
    """
    nodesets = ""
    for attempt in range(2):
        probe = hold_run(env, dict(osc, nodesets=nodesets), node_c1, f"probe{attempt}", 1.0, 1.0, 20e-12, check=False)
        if probe["warm"]:
            return nodesets
        nodes = initial_solution(probe["log"])
        nodesets = "\n".join(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes[index:index + 8])
                              for index in range(0, len(nodes), 8))
    raise BenchError("the warm start did not take, even from the node sets of ngspice's own solution")


def hold_run(env, osc, node_c1, tag, t_en, t_ref0, t_stop, check=True):
    table = env["folder"] / f"hold_{tag}.txt"
    text, vectors, outputs = hold_deck(env, osc, node_c1, t_en, t_ref0, t_stop, table, osc["nodesets"])
    log = ngspice(env, f"hold_{tag}", text)
    wave = measure.read_table(table, vectors)
    vdd = env["vdd"]
    differential = wave["v(xdut.vco_p)"][0] - wave["v(xdut.vco_n)"][0]
    warm = abs(wave["v(xdut.vctrl)"][0] - osc["vlock"]) < 2e-3 and abs(differential - 2 * osc["kick"]) < 0.2 * 2 * osc["kick"]
    if check and not warm:
        raise BenchError(f"{tag}: the warm start did not take (VCTRL {wave['v(xdut.vctrl)'][0]:.4f} V, "
                         f"tank {differential * 1e3:.1f} mV at the start)")
    half = vdd / 2
    return {
        "warm": warm, "log": log,
        "time": wave["time"],
        "oscillator": measure.crossings(wave["time"], wave["v(xdut.vco_p)"] - wave["v(xdut.vco_n)"], 0.0, 1),
        "oscillator_both": np.sort(np.concatenate([
            measure.crossings(wave["time"], wave["v(xdut.vco_p)"] - wave["v(xdut.vco_n)"], 0.0, 1),
            measure.crossings(wave["time"], wave["v(xdut.vco_p)"] - wave["v(xdut.vco_n)"], 0.0, -1)])),
        "feedback": measure.crossings(wave["time"], wave["v(fb)"], half, 1),
        "reference": measure.crossings(wave["time"], wave["v(ref)"], half, 1),
        "clock": measure.crossings(wave["time"], wave["v(xdut.clk2g_fb)"], half, 1),
        "stages": [measure.crossings(wave["time"], wave[f"v(xdut.xfbdiv.{node})"], half, 1) for node in TSPC_CLOCKS],
        "divider": np.sort(np.concatenate([
            measure.crossings(wave["time"], wave["v(xdut.xqc.div_ip)"] - wave["v(xdut.xqc.div_in)"], 0.0, 1),
            measure.crossings(wave["time"], wave["v(xdut.xqc.div_ip)"] - wave["v(xdut.xqc.div_in)"], 0.0, -1)])),
        "vctrl": wave["v(xdut.vctrl)"], "c1": wave[f"v(xdut.xlf.{node_c1})"], "supply": -wave["i(vdd)"],
        "pump": sum(sign * wave[name] for name, sign in outputs),
    }


def find_first_edge(env, osc):
    """First pass, pump off: the warm start's first settled feedback edge and the divider chain's delay."""
    node_c1 = filter_node(env["netlist"].read_text())
    coil_l, coil_r = coil_values(env["netlist"].read_text())
    # A differential step at the operating point leaves the coil carrying a DC current; choose it to
    # equal the steady tank's peak current, so the tank starts near its final amplitude.
    peak_current = osc["amplitude"] / (2 * math.pi * F_TARGET * coil_l)
    osc = dict(osc, kick=peak_current * coil_r / 2)
    osc["nodesets"] = warm_start(env, osc, node_c1)
    search = hold_run(env, osc, node_c1, "search", HOLD_SEARCH + 1e-9, HOLD_SEARCH + 1e-9, HOLD_SEARCH)
    later = search["feedback"][search["feedback"] > HOLD_SETTLED]
    if later.size == 0:
        raise BenchError("no feedback edge in the search run after the tank settled")
    t_fb = float(later[0])
    # feedback edge back through each TSPC stage, the 2 GHz clock and the CML divider to the tank
    chain = [search["feedback"], *search["stages"][::-1], search["clock"], search["divider"], search["oscillator_both"]]
    delay = measure.chain_delay(chain, t_fb)
    return osc, node_c1, t_fb, delay


def ten_cycles(env, osc, pump, node_c1, t_fb, sign, tag):
    """Second pass: the same start with REF placed HOLD_OFFSET after (sign +1) or before the edge."""
    t_ref = t_fb + sign * HOLD_OFFSET - 50e-12
    t_ref0 = t_ref - FREF ** -1 * math.floor((t_ref - 2e-9) * FREF)
    t_en = t_fb - 4e-9
    t_stop = t_fb + HOLD_CYCLES / FREF + 1e-9
    run = hold_run(env, osc, node_c1, tag, t_en, t_ref0, t_stop)
    edges = measure.edges_in(run["feedback"], t_fb - 1e-9, t_stop)
    if edges.size < HOLD_CYCLES + 1:
        raise BenchError(f"{tag}: {edges.size} feedback edges in the ten-cycle window")
    counts = measure.cycles_per_period(run["oscillator"], edges[:HOLD_CYCLES + 1])
    # The pump's own charge, from its output devices: the filter's charge also holds what the tank's
    # common mode couples in through the varactor wells as the warm start settles.
    enabled = run["time"] >= t_en
    charge = float(np.trapezoid(run["pump"][enabled], run["time"][enabled]))
    start, end = np.searchsorted(run["time"], t_en), -1
    filter_charge = measure.net_charge([pump["c1"], pump["c2"]], [run["c1"][end] - run["c1"][start],
                                                                  run["vctrl"][end] - run["vctrl"][start]])
    window = run["time"] >= t_fb
    power = env["vdd"] * float(np.trapezoid(run["supply"][window], run["time"][window]) /
                               (run["time"][window][-1] - run["time"][window][0]))
    return {"counts": counts, "charge": charge, "filter_charge": filter_charge, "power": power, "sign": sign}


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

def main():
    env = environment()

    osc = oscillator(env)
    gain, f_gain, well = startup_gain(env, osc["levels"]["vmid"])
    pump = pump_and_filter(env, osc["vlock"], well)
    osc, node_c1, t_fb, delay = find_first_edge(env, osc)

    # the two ten-cycle runs and the settling run are independent, one ngspice each
    with ThreadPoolExecutor(max_workers=3) as pool:
        late = pool.submit(ten_cycles, env, osc, pump, node_c1, t_fb, +1, "late_ref")
        early = pool.submit(ten_cycles, env, osc, pump, node_c1, t_fb, -1, "early_ref")
        settling = pool.submit(settling_run, env, osc, pump, well, delay)
        runs = {"late_ref": late.result(), "early_ref": early.result()}
        settle = settling.result()

    hold = all(run["counts"] == [N] * HOLD_CYCLES and run["charge"] * run["sign"] < 0 for run in runs.values())
    figures = {
        "band": osc["band"], "vlock_v": osc["vlock"], "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "kvco_window_min_mhz_per_v": osc["kvco_window"][0] / 1e6, "kvco_window_max_mhz_per_v": osc["kvco_window"][1] / 1e6,
        "lock_fit_error_mhz": osc["fit_error"] / 1e6, "tank_amplitude_v": osc["amplitude"],
        "startup_gain": gain, "startup_band_ghz": f_gain / 1e9, "vctrl_well_pf": well * 1e12,
        "icp_up_ua": pump["icp_up"] * 1e6, "icp_down_ua": pump["icp_down"] * 1e6,
        "filter_r_kohm": pump["r"] / 1e3, "filter_c1_pf": pump["c1"] * 1e12, "filter_c2_pf": pump["c2"] * 1e12,
        "divider_delay_ps": delay * 1e12,
        "settle_locked": int(settle["locked"]), "settle_time_us": settle["time"] * 1e6,
        "settle_peak_error_ps": settle["peak"] * 1e12, "settle_final_error_ps": settle["final"] * 1e12,
        "model_settle_time_us": settle["model_time"] * 1e6, "model_peak_error_ps": settle["model_peak"] * 1e12,
        "step_agreement_pct": settle["agreement"],
        "hold_charge_late_ref_fc": runs["late_ref"]["charge"] * 1e15,
        "hold_charge_early_ref_fc": runs["early_ref"]["charge"] * 1e15,
        "hold_filter_charge_late_ref_fc": runs["late_ref"]["filter_charge"] * 1e15,
        "hold_filter_charge_early_ref_fc": runs["early_ref"]["filter_charge"] * 1e15,
        "hold_worst_count": max((count for run in runs.values() for count in run["counts"]), key=lambda count: abs(count - N)),
        "hold_locked": int(hold), "power_mw": runs["late_ref"]["power"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    times, errors, model_times, model_errors = settle["trace"]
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
