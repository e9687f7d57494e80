#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(HERE.parent), str(HERE.parent / "loop"), str(ROOT / "model")]

import loop  # noqa: E402
import loopmodel  # noqa: E402
import spicebench  # noqa: E402
import spur_measure  # noqa: E402
from spicebench import BenchError, MeasureError, environment, ngspice, read_table  # noqa: E402

FREF = loop.FREF
F_OSC = loop.F_TARGET
DIVIDE = 2                    # oscillator to the 2 GHz outputs
COARSE_CODES = (0, 16, 31)
KVCO_STEP = 0.050             # V, either side of VMID for the local slope
T_REF0 = 1e-9
T_STROBE = 1.5e-9             # REF edge to strobe, tspcdiv2 and a flip-flop
PERIOD = 2 / FREF             # the strobes repeat every clk_sys cycle, so the ripple does too
LEVELS = (0.45, 0.6, 0.75, 0.9, 1.1)
STEP = 1e-3                   # V, the difference each comparator must decide


# OSCILLATOR GAIN AT LOCK

def oscillator_gain(env):
    vmid = 0.8 * env["vdd"] / 1.8
    guess = {"cm": 0.6}
    levels, coarse = loop.oscillator_points(env, "coarse", [(code, vmid) for code in COARSE_CODES], guess)
    freqs = np.array([point["f"] for point in coarse])
    if np.any(np.diff(freqs) >= 0):
        raise BenchError("the coarse bands do not fall in frequency as the code rises")
    # the bank adds equal capacitance per code, so 1/f^2 is nearly linear in the code between the points
    code = int(round(float(np.interp(F_OSC ** -2, freqs ** -2.0, COARSE_CODES))))
    vmid = levels["vmid"]

    # The band step (20 to 29 MHz) is wider than 50 mV of tuning, so the band is chosen over the
    # tracking window and the slope is then taken 50 mV either side of its crossing.
    tried = set()
    while code not in tried and 0 <= code <= 31:
        tried.add(code)
        window = [levels["vlo"], vmid, levels["vhi"]]
        _, points = loop.oscillator_points(env, f"band{code}", [(code, v) for v in window], guess)
        freqs = [point["f"] for point in points]
        if freqs[0] > F_OSC:
            code += 1
        elif freqs[-1] < F_OSC:
            code -= 1
        else:
            centre = float(np.interp(F_OSC, freqs, window))
            volts = [centre - KVCO_STEP, centre, centre + KVCO_STEP]
            _, points = loop.oscillator_points(env, f"slope{code}", [(code, v) for v in volts], guess)
            freqs = [point["f"] for point in points]
            fit = np.polyfit(volts, freqs, 2)
            roots = [root.real for root in np.roots(fit - np.array([0, 0, F_OSC]))
                     if abs(root.imag) < 1e-12 and volts[0] <= root.real <= volts[-1]]
            if len(roots) != 1:
                raise BenchError(f"band {code} does not cross {F_OSC / 1e9:.3f} GHz once between {volts[0]:.3f} and {volts[-1]:.3f} V")
            vlock = roots[0]
            kvco = float(np.polyval(np.polyder(fit), vlock))
            if kvco <= 0:
                raise BenchError(f"band {code} falls in frequency with VCTRL at the lock point")
            return {"levels": levels, "band": code, "vlock": vlock, "kvco": kvco}
    raise BenchError(f"no band reaches {F_OSC / 1e9:.3f} GHz within the tracking window")


def well_capacitance(env, osc):
    table = env["folder"] / "well_ac.txt"
    bits = loop.bits(osc["band"])
    ngspice(env, "well", spicebench.render(HERE / "well.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "VLOCK": f"{osc['vlock']:.4f}", "TABLE": table,
        **{f"B{bit}": f"{value * env['vdd']:.3f}" for bit, value in zip("43210", bits)}}))
    ac = read_table(table, ["imag(i(vctrl))"])
    capacitance = -ac["imag(i(vctrl))"] / (2 * math.pi * ac["time"])
    if not np.all(capacitance > 0):
        raise BenchError("the varactor wells do not look capacitive from VCTRL")
    return float(np.median(capacitance))


# PUMP AND FILTER IN LOCK

def lock_run(env, osc, well, node_c1, tag, terr, t_w, t_stop):
    table = env["folder"] / f"lock_{tag}.txt"
    vectors = ["v(xa.vctrl)", "i(v.xa.vmeas)", f"v(xa.xlf.{node_c1})"]
    ics = f"v(xa.vctrl)={osc['vlock']:.4f} v(xa.xlf.{node_c1})={osc['vlock']:.4f}"
    ngspice(env, f"lock_{tag}", spicebench.render(HERE / "lock.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "T_REF0": f"{T_REF0:.4g}", "TERR": f"{terr:.4e}",
        "T_STROBE": f"{T_STROBE:.4g}", "T_W": f"{t_w:.4e}", "T_STOP": f"{t_stop:.4e}", "CWELL": f"{well:.4e}",
        "ICS": ics, "VECTORS": " ".join(vectors), "TABLE": table}))
    wave = read_table(table, vectors)
    return {"time": wave["time"], "vctrl": wave["v(xa.vctrl)"], "pump": wave["i(v.xa.vmeas)"],
            "c1": wave[f"v(xa.xlf.{node_c1})"]}


def window_charge(wave, start, stop):
    """Charge the pump delivers into the filter over [start, stop]; Vmeas carries it from pump to filter."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples in the charge window")
    return float(np.trapezoid(wave["pump"][inside], wave["time"][inside]))


# COMPARATOR RANGE

def decision_run(env):
    schedule = [(level, sign) for level in LEVELS for sign in (1, -1)]
    first = 2e-9
    points = {"p": [], "n": []}
    for index, (level, sign) in enumerate(schedule):
        values = {"p": level + sign * STEP / 2, "n": level - sign * STEP / 2}
        for side, value in values.items():
            if index == 0:
                points[side] += [0.0, value]
            else:
                # halfway through the reset phase before strobe index
                change = first + (index - 1) * PERIOD + 0.75 * PERIOD
                points[side] += [change, points[side][-1], change + 200e-12, value]
    t_stop = first + len(schedule) * PERIOD + 1e-9
    table = env["folder"] / "decide.txt"
    ngspice(env, "decide", spicebench.render(HERE / "decide.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "T_FIRST": f"{first:.4g}", "T_STOP": f"{t_stop:.4e}",
        "PWL_P": " ".join(f"{value:.6g}" for value in points["p"]),
        "PWL_N": " ".join(f"{value:.6g}" for value in points["n"]), "TABLE": table}))
    wave = read_table(table, ["v(strobe)", "v(q_sign)", "v(v_hi)", "v(v_lo)"])
    outputs = {name: wave[f"v({name})"] for name in ("q_sign", "v_hi", "v_lo")}
    return spur_measure.failed_decisions(wave["time"], wave["v(strobe)"], outputs, [sign for _, sign in schedule], env["vdd"])


# MAIN

def main():
    env = environment()
    netlist = env["netlist"].read_text()
    node_c1 = loop.filter_node(netlist)

    osc = oscillator_gain(env)
    well = well_capacitance(env, osc)
    pump = loop.pump_and_filter(env, osc["vlock"], well)

    # Static phase offset: zero net charge over one strobe period after one settling cycle. The charge
    # grows by Icp for every second of FB lag in each REF cycle. Windows run from mid-cycle to
    # mid-cycle, away from the pump's pulses.
    window = (T_REF0 + 1.5 / FREF, T_REF0 + 1.5 / FREF + PERIOD)
    first = lock_run(env, osc, well, node_c1, "offset", 0.0, 1.0, window[1] + 0.2e-9)
    charge = window_charge(first, *window)
    slope = pump["icp"] * PERIOD * FREF
    terr = spur_measure.zero_charge_offset((0.0, 10e-12), (charge, charge + slope * 10e-12))
    if abs(terr) > 30e-12:
        raise BenchError(f"the static phase offset {terr * 1e12:.1f} ps is out of the range the pump slope holds for")

    # In lock, one run strobes the window comparators once after the ripple window and one stays quiet.
    # The runs end 4 ns after the strobe falls, so both of its edges are in. They are separate runs of
    # the same deck, so that a mismatch sample gives both the same devices.
    t_w = window[1] + 0.5 / FREF + T_STROBE
    t_stop = t_w + 0.75 * PERIOD
    strobed = lock_run(env, osc, well, node_c1, "strobed", terr, t_w, t_stop)
    quiet = lock_run(env, osc, well, node_c1, "quiet", terr, 1.0, t_stop)
    ripple = spur_measure.tone_amplitude(quiet["time"], quiet["vctrl"], FREF, *window)
    half = spur_measure.tone_amplitude(quiet["time"], quiet["vctrl"], FREF / 2, *window)
    if strobed["time"].size != quiet["time"].size or np.any(strobed["time"] != quiet["time"]):
        quiet = {name: np.interp(strobed["time"], quiet["time"], values) if name != "time" else strobed["time"]
                 for name, values in quiet.items()}
    spur = spur_measure.spur_dbc(ripple, osc["kvco"], FREF, DIVIDE)
    half_spur = spur_measure.spur_dbc(half, osc["kvco"], FREF / 2, DIVIDE)
    left = loop.measure.net_charge(
        [pump["c1"], pump["c2"]], [strobed["c1"][-1] - quiet["c1"][-1], strobed["vctrl"][-1] - quiet["vctrl"][-1]])
    fast = spur_measure.time_disturbance(strobed["time"], strobed["vctrl"], quiet["vctrl"], t_w, osc["kvco"], F_OSC)
    # The charge left on the filter is worked off by the loop: the model's largest timing error from
    # that charge spread over C1 and C2 is added to the fast part.
    model = loopmodel.Loop(icp=pump["icp"], r=pump["r"], c1=pump["c1"], c2=pump["c2"], kvco=osc["kvco"], n=loop.N, fref=FREF)
    _, errors = loopmodel.error_response(model, 0.0, left / (pump["c1"] + pump["c2"]), 1 / FREF, 400)
    slow = float(np.max(np.abs(errors)))
    disturbance = fast + slow

    failures = decision_run(env)

    figures = {
        "band": osc["band"], "vlock_v": osc["vlock"], "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "vctrl_well_pf": well * 1e12, "icp_ua": pump["icp"] * 1e6,
        "static_offset_ps": terr * 1e12,
        "ripple_ref_uv": ripple * 1e6, "ref_spur_dbc": spur,
        "ripple_half_ref_uv": half * 1e6, "half_ref_spur_dbc": half_spur,
        "window_strobe_charge_fc": left * 1e15, "window_strobe_fast_ps": fast * 1e12, "window_strobe_slow_ps": slow * 1e12,
        "window_strobe_time_ps": disturbance * 1e12,
        "decision_failures": sum(failures.values()),
        **{f"decision_failures_{name}": count for name, count in failures.items()},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicebench.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spur_measure.MeasureError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        sys.exit(1)
