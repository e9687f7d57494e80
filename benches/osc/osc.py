#!/usr/bin/env python3
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent), str(HERE.parent / "loop")]

import bank  # noqa: E402
import spicebench  # noqa: E402
from loop import pair_devices, wire_estimate  # noqa: E402
from spicebench import BenchError, MeasureError, environment, ngspice, printed, read_table  # noqa: E402

F_TARGET = 4.0e9
CONTROL_LOW = 0.35        # V, the pump's control range at 1.71 V, used at every supply
CONTROL_HIGH = 1.35
RUN = 2.5e-9              # s, each point
MEASURE_FROM = 1.3e-9     # s, the tank has reached its amplitude by then
STEP = 5e-12
CYCLES = 3                # fewest whole periods measured
SWEEP_STEP = 0.050        # V, largest step of the Kvco sweep
KICK = 20e-3              # A, start pulse across the tank, 40 ps long
KICK_AT = 3e-9            # s, band step in the kick run
KICK_RUN = 7e-9
FILTER_C = 80e-12 + 2.5e-12   # F, C1 + C2 of the loop filter, into which the wells draw their charge
CODES = range(32)


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def set_band(code, vdd):
    return [f"alter vb{bit} dc={value * vdd:.4f}" for bit, value in zip("43210", bits(code))]


def tran_point(name, folder):
    return [f"tran {STEP:.3g} {RUN:.4g} 0 {STEP:.3g}",
            f"wrdata {folder}/{name}.txt v(outp) v(outn)", "destroy all"]


def deck(env, points):
    return spicebench.render(HERE / "osc.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "CWIRE": f"{wire_estimate():.4e}",
        "KICK": f"{KICK:.4g}", "POINTS": "\n".join(points)})


def measure_point(folder, name):
    table = read_table(folder / f"{name}.txt", ["v(outp)", "v(outn)"])
    try:
        return bank.oscillation(table["time"], table["v(outp)"] - table["v(outn)"], MEASURE_FROM, CYCLES)
    except MeasureError as error:
        raise BenchError(f"point {name}: {error}") from None


# START-UP GAIN AND THE BANK TABLE

def bank_session(env):
    vdd, folder = env["vdd"], env["folder"]
    devices = pair_devices(env["netlist"].read_text())
    gm_names = [f"@m.xvco.{device}.msky130_fd_pr__nfet_01v8[gm]" for device in devices]

    # highest capacitance: every bit set, the low end of the control range
    lines = set_band(31, vdd) + [f"alter vctrl dc={CONTROL_LOW}", "op"]
    lines += [f"print {name}" for name in gm_names]
    lines += ["alter @iprobe[acmag]=1", "ac lin 201 2e9 6e9",
              f"wrdata {folder}/gain_ac.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))",
              "alter @iprobe[acmag]=0", "destroy all"]

    # every band at both ends of the control range and at VMID
    lines += ["op", "let middle = v(vmid)", "set middle = $&middle", "destroy all"]
    for code in CODES:
        lines += set_band(code, vdd)
        for end, control in (("low", f"{CONTROL_LOW}"), ("mid", "$middle"), ("high", f"{CONTROL_HIGH}")):
            lines += [f"alter vctrl dc={control}"] + tran_point(f"band{code}_{end}", folder)
    text = ngspice(env, "bank", deck(env, lines))

    levels = {name: printed(text, f"v({name})")[0] for name in ("vlo", "vmid", "vhi")}
    gm = sum(printed(text, name)[0] for name in gm_names)
    gain, f_gain = startup_gain(folder / "gain_ac.txt", gm)
    table, middle, amplitude = {}, {}, {}
    for code in CODES:
        low, mid, high = (measure_point(folder, f"band{code}_{end}") for end in ("low", "mid", "high"))
        table[code] = (low["f"], high["f"])
        middle[code] = mid["f"]
        amplitude[code] = (low["amplitude"], mid["amplitude"], high["amplitude"])
    return levels, gain, f_gain, table, middle, amplitude


def startup_gain(path, gm):
    """gm Rp / 2: at the zero-phase frequency the tank's differential admittance is 1/Rp - gm/2."""
    ac = read_table(path, ["real(v(outp)-v(outn))", "imag(v(outp)-v(outn))"])
    admittance = 1 / (ac["real(v(outp)-v(outn))"] + 1j * ac["imag(v(outp)-v(outn))"])
    index = np.nonzero((admittance.imag[:-1] <= 0) & (admittance.imag[1:] > 0))[0]
    if index.size != 1:
        raise BenchError(f"the tank's susceptance crosses zero {index.size} times between 2 and 6 GHz")
    i = index[0]
    share = -admittance.imag[i] / (admittance.imag[i + 1] - admittance.imag[i])
    frequency = ac["time"][i] + share * (ac["time"][i + 1] - ac["time"][i])
    conductance = admittance.real[i] + share * (admittance.real[i + 1] - admittance.real[i])
    tank = conductance + gm / 2
    if gm <= 0 or tank <= 0:
        raise BenchError(f"gm {gm:.4g} S and tank conductance {tank:.4g} S must both be positive")
    return gm / 2 / tank, float(frequency)


# KVCO AND THE KICK OF A BAND STEP

def sweep_session(env, levels, band):
    vdd, folder = env["vdd"], env["folder"]
    count = int(math.ceil((levels["vhi"] - levels["vlo"]) / SWEEP_STEP - 1e-9))
    step = (levels["vhi"] - levels["vlo"]) / count
    volts = levels["vlo"] + step * np.arange(-1, count + 2)

    lines = set_band(band, vdd)
    for index, control in enumerate(volts):
        lines += [f"alter vctrl dc={control:.4f}"] + tran_point(f"sweep{index}", folder)

    # well capacitance at VMID
    lines += [f"alter vctrl dc={levels['vmid']:.4f}", "alter @vctrl[acmag]=1", "ac lin 3 1e6 10e6",
              f"wrdata {folder}/well_ac.txt imag(i(vwell))", "alter @vctrl[acmag]=0", "destroy all"]

    # one code up at VMID, carried by the step sources
    if band < 31:
        for bit, old, new in zip("43210", bits(band), bits(band + 1)):
            lines.append(f"alter @vs{bit}[pulse] = [ 0 {(new - old) * vdd:.4f} {KICK_AT:.4g} 50p 50p 1 2 ]")
        lines += [f"tran {STEP:.3g} {KICK_RUN:.4g} 0 {STEP:.3g}", f"wrdata {folder}/kick.txt v(outp) v(outn) i(vwell)",
                  "destroy all"]
        # the same run without the step, because the tail's gate is still settling
        lines += [f"alter @vs{bit}[pulse] = [ 0 0 {KICK_AT:.4g} 50p 50p 1 2 ]" for bit in "43210"]
        lines += [f"tran {STEP:.3g} {KICK_RUN:.4g} 0 {STEP:.3g}", f"wrdata {folder}/base.txt v(outp) v(outn) i(vwell)"]
    ngspice(env, "sweep", deck(env, lines))

    freqs = np.array([measure_point(folder, f"sweep{index}")["f"] for index in range(volts.size)])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band} does not rise with VCTRL at every step of the sweep")
    inside = (volts > levels["vlo"] - 1e-6) & (volts < levels["vhi"] + 1e-6)
    local = bank.slopes(volts[inside], freqs[inside])
    kvco = {name: bank.slope_at(volts, freqs, levels[name]) for name in ("vlo", "vmid", "vhi")}
    window = float(np.interp(levels["vhi"], volts, freqs) - np.interp(levels["vlo"], volts, freqs))

    well = read_table(folder / "well_ac.txt", ["imag(i(vwell))"])
    capacitance = float(np.median(well["imag(i(vwell))"] / (2 * math.pi * well["time"])))
    if capacitance <= 0:
        raise BenchError(f"the wells' capacitance came out as {capacitance:.3g} F")

    charge = float("nan")
    if band < 31:
        # i(vwell) flows from the filter into the wells
        charges = []
        for name in ("kick", "base"):
            run = read_table(folder / f"{name}.txt", ["v(outp)", "v(outn)", "i(vwell)"])
            period = 1 / bank.oscillation(run["time"], run["v(outp)"] - run["v(outn)"], KICK_RUN - 2e-9, CYCLES)["f"]
            charges.append(bank.well_charge(run["time"], run["i(vwell)"], KICK_AT, KICK_RUN, 4 * period))
        charge = charges[0] - charges[1]
    return {"volts": volts, "freqs": freqs, "local": local, "kvco": kvco, "window": window,
            "well": capacitance, "charge": charge}


# MAIN

def main():
    env = environment()
    levels, gain, f_gain, table, middle, amplitude = bank_session(env)
    reach = bank.coverage(table)
    ratio, ratio_code = bank.tuning_in_steps(table, middle)
    band = bank.nearest_band(middle, F_TARGET)
    step = bank.steps(middle)
    near = [step[code] for code in (band - 1, band) if 0 <= code <= 30]
    sweep = sweep_session(env, levels, band)

    figures = {
        "f_min_ghz": reach["f_min"] / 1e9, "f_max_ghz": reach["f_max"] / 1e9,
        "overlap_min_mhz": reach["overlap_min"] / 1e6, "overlap_min_code": reach["overlap_code"],
        "tuning_steps_min": ratio, "tuning_steps_min_code": ratio_code,
        "startup_gain": gain, "startup_band_ghz": f_gain / 1e9,
        "vlo_v": levels["vlo"], "vmid_v": levels["vmid"], "vhi_v": levels["vhi"],
        "band": band, "band_ghz_at_vmid": middle[band] / 1e9,
        "band_step_max_mhz": max(near) / 1e6, "band_step_min_mhz": min(near) / 1e6,
        "window_steps": sweep["window"] / max(near),
        "kvco_vlo_mhz_per_v": sweep["kvco"]["vlo"] / 1e6, "kvco_vmid_mhz_per_v": sweep["kvco"]["vmid"] / 1e6,
        "kvco_vhi_mhz_per_v": sweep["kvco"]["vhi"] / 1e6,
        "kvco_window_min_mhz_per_v": float(sweep["local"].min()) / 1e6,
        "kvco_window_max_mhz_per_v": float(sweep["local"].max()) / 1e6,
        "vctrl_well_pf": sweep["well"] * 1e12,
        "amplitude_min_v": min(min(value) for value in amplitude.values()),
        "amplitude_max_v": max(max(value) for value in amplitude.values()),
    }
    if band < 31:
        figures["kick_fc"] = sweep["charge"] * 1e15
        figures["kick_mv"] = -sweep["charge"] / (FILTER_C + sweep["well"]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicebench.print_cpu()

    (env["folder"] / "osc_table.json").write_text(json.dumps({
        "corner": env["corner"], "vdd": env["vdd"], "temp": float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None,
        "vctrl": [CONTROL_LOW, levels["vmid"], CONTROL_HIGH],
        "levels": levels,
        "bands": {str(code): [table[code][0], middle[code], table[code][1]] for code in CODES},
        "sweep": {"band": band, "vctrl": sweep["volts"].tolist(), "f": sweep["freqs"].tolist()},
        "well_capacitance": sweep["well"],
    }, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"osc bench: {error}", file=sys.stderr)
        sys.exit(1)
