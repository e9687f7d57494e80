#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
import pi_measure as measure  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, environment, ngspice  # noqa: E402

PERIOD = 500e-12
CLOCK_DELAY = 200e-12
FIRST_EDGE = CLOCK_DELAY + 15e-12   # 30 ps ramp crosses mid-supply halfway
SLOT = 5                            # cycles from one LOAD toggle to the next
LEAD = 2                            # cycles before the first toggle
TAIL = 9                            # cycles after the last toggle
PHASES = 16
CONTROL_EDGE = 50e-12
MAX_STEP = 5e-12

# A toggle in cycle c is captured by cycle c + 3 at the latest and the next one in cycle c + 7 at the
# earliest, so rising edges c + 4 .. c + 7 and falling edges c + 4 .. c + 6 carry the slot's own code.
TABLE_RISING = (4, 7)
TABLE_FALLING = (4, 6)
WINDOW_RISING = (0, 7)
WINDOW_FALLING = (0, 6)

PAIRS = [(15, 16), (7, 8), (23, 24)]


def render(template, values):
    return spicebench.render(HERE / template, values)


def printed(text, name):
    return spicebench.printed(text, name)[-1]


# SCHEDULE

def schedule():
    """Slots of (kind, old code, new code, phase): the code table, then the R1 pairs with setting-up loads."""
    slots = [("table", None, code, 0) for code in range(32)]
    code = 31
    for low, high in PAIRS:
        slots.append(("setup", code, low, 0))
        code = low
        for phase in range(PHASES):
            slots.append(("update", low, high, phase))
            slots.append(("update", high, low, (phase + PHASES // 2) % PHASES))
    return slots


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def control_sources(slots, vdd):
    """PWL sources for S4..S0 and LOAD. S settles a cycle before each toggle and holds past the capture."""
    levels = {name: [(0.0, 0.0)] for name in ["s4", "s3", "s2", "s1", "s0", "load"]}

    def move(name, moment, value):
        last = levels[name][-1][1]
        if value != last:
            levels[name].append((moment, last))
            levels[name].append((moment + CONTROL_EDGE, value))

    load = 0.0
    for index, (_, _, new, phase) in enumerate(slots):
        cycle = LEAD + index * SLOT
        for bit, name in zip((4, 3, 2, 1, 0), ["s4", "s3", "s2", "s1", "s0"]):
            move(name, edge_time(cycle - 1) + 100e-12, vdd * ((new >> bit) & 1))
        load = vdd - load
        move("load", edge_time(cycle) + phase * PERIOD / PHASES, load)

    lines = []
    for name, points in levels.items():
        pwl = " ".join(f"{moment * 1e12:.3f}p {value:.4g}" for moment, value in points)
        lines.append(f"V{name} {name}src 0 pwl({pwl})")
        lines.append(f"R{name} {name}src {name} 1k")
    return "\n".join(lines)


# MEASUREMENT

def delays_by_edge(table, vdd):
    clock_rise, clock_fall = measure.edges(table["time"], table["v(clkin)"], vdd / 2, 0.2 * vdd)
    out_rise, out_fall = measure.edges(table["time"], table["v(clkout)"], vdd / 2, 0.2 * vdd)
    rising = measure.paired_delays(clock_rise, out_rise, PERIOD)
    falling = measure.paired_delays(clock_fall, out_fall, PERIOD)
    return rising, falling


def figures(slots, rising, falling):
    # CODE TABLE
    table_rise, table_fall = np.full(32, np.nan), np.full(32, np.nan)
    for index, (kind, _, new, _) in enumerate(slots):
        if kind == "table":
            cycle = LEAD + index * SLOT
            table_rise[new] = measure.settled(rising, cycle + TABLE_RISING[0], cycle + TABLE_RISING[1])
            table_fall[new] = measure.settled(falling, cycle + TABLE_FALLING[0], cycle + TABLE_FALLING[1])
    steps = measure.step_figures(table_rise)
    falling_steps = measure.step_figures(table_fall)

    # R1 WINDOW
    violations, worst, cases = 0, 0.0, 0
    for index, (kind, old, new, _) in enumerate(slots):
        if kind != "update":
            continue
        cycle = LEAD + index * SLOT
        for delays, codes, window, mean in ((rising, table_rise, WINDOW_RISING, steps["step_mean"]),
                                            (falling, table_fall, WINDOW_FALLING, falling_steps["step_mean"])):
            seen = delays[cycle + window[0]: cycle + window[1] + 1]
            if seen.size != window[1] - window[0] + 1:
                raise measure.MeasureError(f"update at cycle {cycle} runs past the record")
            count, excess = measure.update_check(seen, codes[old], codes[new], abs(mean) / 2)
            violations += count
            worst = max(worst, excess)
        cases += 1

    result = {f"{name}_ps": value * 1e12 for name, value in steps.items()}
    result["step_fall_mean_ps"] = falling_steps["step_mean"] * 1e12
    result["delay_code16_ps"] = table_rise[16] * 1e12
    result["update_violations"] = violations
    result["update_worst_excess_ps"] = worst * 1e12
    result["update_cases"] = cases
    return result


def main():
    env = environment()
    slots = schedule()
    cycles = LEAD + len(slots) * SLOT + TAIL
    table = env["folder"] / "pi_edges.txt"
    if table.exists():
        table.unlink()
    text = ngspice(env, "pi_tb", render("pi_tb.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "STDCELLS": env["stdcells"],
        "CLOCK_DELAY": f"{CLOCK_DELAY * 1e12:g}p", "PERIOD": f"{PERIOD * 1e12:g}p",
        "CONTROL": control_sources(slots, env["vdd"]),
        "STOP": f"{edge_time(cycles) * 1e9:.3f}n", "MAX_STEP": f"{MAX_STEP * 1e12:g}p",
        "TABLE": table,
        "POWER_FROM": f"{edge_time(LEAD + 2 * SLOT) * 1e9:.3f}n",
        "POWER_TO": f"{edge_time(LEAD + 32 * SLOT) * 1e9:.3f}n",
    }))
    power = -printed(text, "idut") * env["vdd"]

    data = measure.read_table(table, ["v(clkin)", "v(clkout)"])
    rising, falling = delays_by_edge(data, env["vdd"])
    result = figures(slots, rising, falling)
    result["power_mw"] = power * 1e3
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    spicebench.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"pi_bench: {error}", file=sys.stderr)
        sys.exit(1)
