#!/usr/bin/env python3
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent), str(HERE.parent / "loop"), str(ROOT / "model")]

import loop  # noqa: E402
import loopmodel  # noqa: E402
import measure  # noqa: E402
import noisebudget  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, MeasureError, environment, printed  # noqa: E402

N = loop.N
FREF = loop.FREF
F_TARGET = loop.F_TARGET
STEP = 0.050              # V, VCTRL step of the band sweep
COARSE_CODES = (0, 8, 16, 24, 31)
START = 3e-9              # s, tank start-up before a coarse point
SWEEP_START = 8e-9        # s, before a band's sweep
SEGMENT = 1.2e-9          # s, each later point
MEASURED = 0.7e-9         # s, end of each point used for the frequency
KICKS = 20
KICK_CHARGE = 20e-15      # C, differential, about 1.5 % of the tank's charge swing
KICK_WIDTH = 10e-12       # s, triangle base
KICK_SPACING = 2.0e-9     # s, the tank settles between kicks
KICK_START = 8e-9         # s, the tank's bias network has nearly settled by then
BASELINES = 3             # slots without a kick, for the measurement floor
REFERENCE_FLOOR = -150.0  # dBc/Hz, the stated 125 MHz source
JITTER_BAND = (1e4, 1e8)  # Hz
DELAY_VECTORS = ["v(outp)", "v(outn)", "v(fb)", "v(cf)", "v(ip)", "v(in)", "v(xfb.clk2)", "v(xfb.clk3)", "v(xfb.clk4)"]


CPU = {}


def render(template, values):
    return spicebench.render(HERE / template, values)


def ngspice(env, name, text):
    """One ngspice session, with its CPU time kept for the report."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spicebench.ngspice(env, name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return output


def pwl(points):
    return " ".join(f"{time:.5e} {value:.5f}" for time, value in points)


# OSCILLATOR SWEEPS, one transient each

def band_runs(env, tag, codes, order, wells=None, start=START, vdc=None):
    """One transient for each band code: VCTRL at order[0] while the tank starts, then each of order in turn.

    Returns the ladder levels, the frequency at each point of order for each code, and the VCTRL
    capacitance of the band given as wells, at vdc (the operating point, order[0] if not given).
    """
    edge = 50e-12
    controls, starts, time = [(0.0, order[0]), (start, order[0])], [], start
    for vctrl in order:
        controls.append((time + edge, vctrl))
        starts.append(time)
        time += SEGMENT
        controls.append((time, vctrl))
    lines = []
    wells_table = env["folder"] / f"wells_{tag}.txt"
    for index, code in enumerate(codes):
        lines += [f"alter vb{bit} dc={value * env['vdd']:.4f}" for bit, value in zip("43210", loop.bits(code))]
        if code == wells:
            lines += ["ac lin 3 1e6 10e6", f"wrdata {wells_table} imag(i(vctrl))", "destroy all"]
        lines += [f"tran 5p {time:.5e} 0 5p", f"wrdata {env['folder']}/osc_{tag}_{index}.txt v(outp) v(outn)",
                  "destroy all"]
    # The source's DC value sets the AC run's operating point, and its PWL the transient's.
    text = ngspice(env, f"osc_{tag}", render("osc.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "CWIRE": f"{loop.wire_estimate():.4e}",
        "VSTART": f"{order[0] if vdc is None else vdc:.4f}", "VCTRL_PWL": pwl(controls), "CM_P": "0.65",
        "CM_N": "0.55", "RUNS": "\n".join(lines)}))
    levels = {name: printed(text, f"v({name})")[0] for name in ("vlo", "vmid", "vhi")}
    results = {}
    for index, code in enumerate(codes):
        wave = measure.read_table(env["folder"] / f"osc_{tag}_{index}.txt", ["v(outp)", "v(outn)"])
        differential = wave["v(outp)"] - wave["v(outn)"]
        rising = measure.crossings(wave["time"], differential, 0.0, 1)
        falling = measure.crossings(wave["time"], differential, 0.0, -1)
        results[code] = []
        for vctrl, begin in zip(order, starts):
            try:
                frequency = crossing_frequency(rising, falling, begin + SEGMENT - MEASURED, begin + SEGMENT)
            except MeasureError as error:
                raise BenchError(f"{tag}: band {code}, VCTRL {vctrl:.3f} V: {error}") from None
            results[code].append((float(vctrl), frequency))
    well = None
    if wells is not None:
        ac = measure.read_table(wells_table, ["imag(i(vctrl))"])
        well = float(np.median(-ac["imag(i(vctrl))"] / (2 * math.pi * ac["time"])))
    return levels, results, well


def crossing_frequency(rising, falling, start, stop):
    """Frequency from a line fitted to every zero crossing in [start, stop), both directions taken.

    A fit over all crossings reads a 0.7 ns window several times more finely than counting whole
    periods between its first and last rising edge.
    """
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    edges = [(time, 1) for time in rising[(rising >= start) & (rising < stop)]]
    edges += [(time, -1) for time in falling[(falling >= start) & (falling < stop)]]
    edges.sort()
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} zero crossings from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, fewer than four")
    times = np.array([time for time, _ in edges])
    directions = np.array([direction for _, direction in edges])
    if not np.all(np.isfinite(times)) or np.any(directions[1:] == directions[:-1]):
        raise MeasureError("the zero crossings do not alternate in direction")
    half_period = np.polyfit(np.arange(times.size), times, 1)[0]
    return float(1 / (2 * half_period))


def there_and_back(low, high, step):
    """Control voltages for a band's sweep. Every point from a step below low to a step above high is
    read once rising and once falling, and a lead-in and a turn one step further out are read once."""
    count = int(math.ceil((high - low) / step - 1e-9))
    spacing = (high - low) / count
    volts = [float(vctrl) for vctrl in low + spacing * np.arange(-1, count + 2)]
    return [float(low - 2 * spacing)] + volts + [float(high + 2 * spacing)] + volts[::-1]


def both_ways(points):
    """Mean frequency at each control voltage of a there-and-back sweep, in rising VCTRL.

    The tank's frequency still drifts by a few MHz over the sweep and lags each step, both with the
    same sign for a rising and a falling step, so the mean of the two readings cancels both. Only
    points read exactly twice are kept, each at its own voltage, unrounded, because the window's ends
    must stay inside the window. A sweep that reads fewer than three twice is an error.
    """
    readings = {}
    for vctrl, frequency in points:
        readings.setdefault(float(vctrl), []).append(float(frequency))
    if any(len(values) > 2 for values in readings.values()):
        raise MeasureError("a control voltage was read more than twice in one sweep")
    kept = sorted(vctrl for vctrl, values in readings.items() if len(values) == 2)
    if len(kept) < 3:
        raise MeasureError(f"{len(kept)} control voltages read both ways, fewer than three")
    return [(vctrl, sum(readings[vctrl]) / 2) for vctrl in kept]


def midpoint(values):
    """Threshold halfway between a logic signal's rails. A median lands on a rail when the duty is
    off 50 % by a sample, so it is never used here."""
    low, high = float(np.min(values)), float(np.max(values))
    if not high - low > 0.1:
        raise BenchError(f"the signal does not switch (from {low:.3f} to {high:.3f} V)")
    return (low + high) / 2


def divider_delay(wave):
    """Tank edge to FB edge, stepped back from the last FB edge through every stage."""
    half = midpoint(wave["v(cf)"])
    time = wave["time"]
    cross = lambda name, direction: measure.crossings(time, wave[name], half, direction)  # noqa: E731
    feedback = cross("v(fb)", 1)
    stages = [cross(f"v(xfb.{node})", 1) for node in ("clk4", "clk3", "clk2")]
    divider = np.sort(np.concatenate([measure.crossings(time, wave["v(ip)"] - wave["v(in)"], 0.0, d) for d in (1, -1)]))
    tank = np.sort(np.concatenate([measure.crossings(time, wave["v(outp)"] - wave["v(outn)"], 0.0, d) for d in (1, -1)]))
    if feedback.size < 2:
        raise BenchError("the feedback divider gave fewer than two edges in the sweep")
    return measure.chain_delay([feedback, *stages, cross("v(cf)", 1), divider, tank], float(feedback[-1]))


def nearest_band(swept, vmid):
    at_vmid = {code: float(np.interp(vmid, *np.transpose(points))) for code, points in swept.items()}
    return min(at_vmid, key=lambda code: abs(at_vmid[code] - F_TARGET))


def coarse_guess(codes, freqs):
    """Band code nearest F_TARGET, interpolated in 1 / f^2, which is linear in the bank's capacitance."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if codes.shape != freqs.shape or codes.size < 2 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError("the coarse bands need two or more finite, positive frequencies")
    if np.any(np.diff(freqs) >= 0):
        raise BenchError("the coarse bands do not fall in frequency as the code rises")
    return int(round(float(np.interp(F_TARGET ** -2, freqs ** -2, codes))))


def oscillator(env):
    vmid_guess = 0.8 * env["vdd"] / 1.8
    levels, coarse, _ = band_runs(env, "coarse", COARSE_CODES, [vmid_guess])
    vlo, vmid, vhi = levels["vlo"], levels["vmid"], levels["vhi"]
    guess = coarse_guess(COARSE_CODES, [coarse[code][0][1] for code in COARSE_CODES])

    # the guessed band and its neighbours over the window and a step beyond either end, rising then falling
    order = there_and_back(vlo, vhi, STEP)
    codes = [code for code in range(guess - 1, guess + 2) if 0 <= code <= 31]
    _, runs, well = band_runs(env, "sweep", codes, order, wells=guess, start=SWEEP_START, vdc=vmid)

    # a nearest band at the edge of those swept needs its other neighbour as well
    for attempt in range(3):
        swept = {code: both_ways(points) for code, points in runs.items()}
        band = nearest_band(swept, vmid)
        missing = [code for code in (band - 1, band + 1) if 0 <= code <= 31 and code not in swept]
        if not missing:
            break
        runs.update(band_runs(env, f"sweep_more{attempt}", missing, order, start=SWEEP_START)[1])
    else:
        raise BenchError(f"the band nearest 4.0 GHz lies more than three codes from the coarse guess {guess}")
    bands = {code: swept[code] for code in (band - 1, band, band + 1) if code in swept}

    fit, low, high = loop.fit_band([{"vctrl": v, "f": f} for v, f in bands[band]])
    vlock = loop.lock_voltage(fit, low, high)
    kvco = float(np.poly1d(fit).deriv()(vlock))
    kvco_low, kvco_high = loopmodel.window_extremes(
        [(np.array([v for v, _ in sweep]), np.array([f for _, f in sweep])) for sweep in bands.values()], vlo, vhi)
    return {"levels": levels, "band": band, "vlock": vlock, "kvco": kvco, "window": (kvco_low, kvco_high),
            "bands": bands, "well": well}


# OSCILLATOR NOISE

def kick_times(period):
    """Kick centres, each one a further 1/KICKS of a period along, after BASELINES empty slots."""
    slots = KICKS + BASELINES
    return [KICK_START + slot * KICK_SPACING + (slot - BASELINES) * period / KICKS for slot in range(slots)]


def isf(env, osc):
    period = 1 / F_TARGET
    centres = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for centre in centres[BASELINES:]:
        points += [(centre - KICK_WIDTH / 2, 0.0), (centre, peak), (centre + KICK_WIDTH / 2, 0.0)]
    table = env["folder"] / "isf.txt"
    levels = {f"B{bit}": f"{value * env['vdd']:.4f}" for bit, value in zip("43210", loop.bits(osc["band"]))}
    t_stop = centres[-1] + KICK_SPACING
    ngspice(env, "isf", render("isf.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "CWIRE": f"{loop.wire_estimate():.4e}",
        "VLOCK": f"{osc['vlock']:.4f}", **levels, "KICKS": pwl(points), "CM_P": "0.65", "CM_N": "0.55",
        "T_STOP": f"{t_stop:.5e}", "TABLE": table, "VDD": f"{env['vdd']:.4f}",
        "DELAY_TABLE": env["folder"] / "delay.txt", "DELAY_VECTORS": " ".join(DELAY_VECTORS)}))
    wave = measure.read_table(table, ["v(outp)", "v(outn)", "v(ct)"])
    response = noisebudget.kick_response(wave, centres, BASELINES, KICK_CHARGE, KICK_SPACING)
    return response, divider_delay(measure.read_table(env["folder"] / "delay.txt", DELAY_VECTORS))


def tank_noise(env, osc, response):
    """Differential noise current of the devices with the tank held at each kick's bias point."""
    lines = []
    for index, point in enumerate(response["points"]):
        lines += [f"alter vhp dc={point['outp']:.5f}", f"alter vhn dc={point['outn']:.5f}",
                  f"alter vct dc={point['ct']:.5f}", "noise v(diff) iin dec 5 1e3 1e10", "setplot noise1",
                  f"wrdata {env['folder']}/tank_{index}.txt onoise_spectrum", "destroy all"]
    levels = {f"B{bit}": f"{value * env['vdd']:.4f}" for bit, value in zip("43210", loop.bits(osc["band"]))}
    ngspice(env, "tank_noise", render("tank_noise.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "VLOCK": f"{osc['vlock']:.4f}", **levels,
        "POINTS": "\n".join(lines)}))
    spectra = []
    for index in range(len(response["points"])):
        table = measure.read_table(env["folder"] / f"tank_{index}.txt", ["onoise_spectrum"])
        spectra.append((table["time"], table["onoise_spectrum"] ** 2))
    return spectra


# PUMP AND FILTER NOISE

def pump_duty(env, well, vlock):
    table = env["folder"] / "pfd_pulse.txt"
    ngspice(env, "pfd_pulse", render("pfd_pulse.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "CWELL": f"{well:.4e}", "VLOCK": f"{vlock:.4f}",
        "C1NODE": loop.filter_node(env["netlist"].read_text()), "TABLE": table}))
    wave = measure.read_table(table, ["v(up)", "v(dn)"])
    half = env["vdd"] / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(wave["time"], wave[name], half, 1)
        falls = measure.crossings(wave["time"], wave[name], half, -1)
        widths.append(noisebudget.pulse_widths(rises, falls, 10e-9))
    return float(np.mean(widths[0]) * FREF), float(np.mean(widths[1]) * FREF)


def pump_noise(env, well, vlock):
    """Open-loop VCTRL noise of the filter with the idle pump (V^2/Hz), and the pump's output current
    noise with both sources on (A^2/Hz)."""
    idle, both = env["folder"] / "pump_idle.txt", env["folder"] / "pump_both.txt"
    ngspice(env, "pump_noise", render("pump_noise.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "CWELL": f"{well:.4e}", "VLOCK": f"{vlock:.4f}",
        "IDLE": idle, "BOTH": both}))
    spectra = [measure.read_table(path, ["onoise_spectrum"]) for path in (idle, both)]
    if not np.allclose(spectra[0]["time"], spectra[1]["time"]):
        raise BenchError("the two pump noise runs have different frequencies")
    return spectra[0]["time"], spectra[0]["onoise_spectrum"] ** 2, spectra[1]["onoise_spectrum"] ** 2


# MAIN

def main():
    env = environment()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise BenchError("SIGNOFF_TEMP is not set")

    osc = oscillator(env)
    pump = loop.pump_and_filter(env, osc["vlock"], osc["well"])
    response, delay = isf(env, osc)
    osc["delay"] = delay
    spectra = tank_noise(env, osc, response)
    duty_up, duty_down = pump_duty(env, osc["well"], osc["vlock"])
    freqs, idle, both = pump_noise(env, osc["well"], osc["vlock"])

    base = dict(icp=pump["icp"], r=pump["r"], c1=pump["c1"], c2=pump["c2"], n=N, fref=FREF, delay=osc["delay"])
    loops = {name: loopmodel.Loop(kvco=value, **base) for name, value in
             (("lock", osc["kvco"]), ("low", osc["window"][0]), ("high", osc["window"][1]))}
    crossing, margin = loopmodel.crossover(loops["lock"])

    coil_l, coil_r = loop.coil_values(env["netlist"].read_text())
    oscillator_psd = noisebudget.oscillator_phase_noise(response, spectra, coil_l, coil_r, F_TARGET, temp)
    pump_psd = (freqs, noisebudget.pulsed((freqs, both), (duty_up + duty_down) / 2))

    # jitter at both ends of the window's slope, the worse one kept
    budgets = {}
    for name in ("low", "high"):
        sources = noisebudget.sources(loops[name], oscillator_psd, (freqs, idle), pump_psd, REFERENCE_FLOOR)
        budgets[name] = ({source: math.sqrt(loopmodel.integrate(f, psd, *JITTER_BAND))
                          for source, (f, psd) in sources.items()}, sources)
    worse = max(budgets, key=lambda name: sum(value ** 2 for value in budgets[name][0].values()))
    budget, sources = budgets[worse]

    figures = {
        "bw_mhz": [loopmodel.bandwidth(loops["low"]) / 1e6, loopmodel.bandwidth(loops["high"]) / 1e6],
        "peaking_db": max(loopmodel.peaking_db(loops["low"]), loopmodel.peaking_db(loops["high"])),
        "bw_lock_mhz": loopmodel.bandwidth(loops["lock"]) / 1e6,
        "crossover_mhz": crossing / 1e6, "phase_margin_deg": margin,
        "band": osc["band"], "vlock_v": osc["vlock"], "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "kvco_window_min_mhz_per_v": osc["window"][0] / 1e6, "kvco_window_max_mhz_per_v": osc["window"][1] / 1e6,
        "icp_up_ua": pump["icp_up"] * 1e6, "icp_down_ua": pump["icp_down"] * 1e6,
        "filter_r_kohm": pump["r"] / 1e3, "filter_c1_pf": pump["c1"] * 1e12, "filter_c2_pf": pump["c2"] * 1e12,
        "vctrl_well_pf": osc["well"] * 1e12, "divider_delay_ps": osc["delay"] * 1e12,
        "pump_duty_up_pct": duty_up * 100, "pump_duty_down_pct": duty_down * 100,
        "isf_floor_ps": response["floor"] * 1e12, "isf_peak_ps": response["peak"] * 1e12,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in budget.items()},
        "jitter_estimated_rms_ps": math.sqrt(sum(value ** 2 for value in budget.values())) * 1e12,
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in CPU.items()})
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    spicebench.print_cpu()

    fit = {
        "corner": env["corner"], "temp_c": temp, "vdd": env["vdd"],
        "icp_up_a": pump["icp_up"], "icp_down_a": pump["icp_down"], "r_ohm": pump["r"], "c1_f": pump["c1"],
        "c2_f": pump["c2"], "kvco_hz_per_v": osc["kvco"], "kvco_window_min_hz_per_v": osc["window"][0],
        "kvco_window_max_hz_per_v": osc["window"][1], "lock_band": osc["band"], "vlock_v": osc["vlock"],
        "vlo_v": osc["levels"]["vlo"], "vmid_v": osc["levels"]["vmid"], "vhi_v": osc["levels"]["vhi"],
        "bands": {str(code): [[v, f] for v, f in sweep] for code, sweep in osc["bands"].items()},
        "divider_delay_s": osc["delay"], "n": N, "fref_hz": FREF,
    }
    (env["folder"] / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    np.savez(env["folder"] / "noise.npz", corner=env["corner"], temp=temp,
             **{f"{name}_freq": f for name, (f, _) in sources.items()},
             **{f"{name}_psd": psd for name, (_, psd) in sources.items()})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
