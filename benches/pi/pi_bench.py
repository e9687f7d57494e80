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
LEAD = 8                            # cycles before the first toggle
TAIL = 5                            # cycles after the last toggle
PHASES = 16
CONTROL_EDGE = 50e-12
CODE_LEAD = 10e-12                  # S settles this long before the earliest LOAD toggle
MAX_STEP = 5e-12

# A toggle in cycle c reaches the selects after the rising edge of cycle c + 4 at the latest and the
# next one after that of cycle c + 8 at the earliest. Rising edges c + 6 .. c + 8 and falling edges
# c + 5 .. c + 7 therefore carry the slot's own code, settled. S moves just before the earliest toggle
# of its slot, because the previous slot's capture enable, for a LOAD at the end of the period, falls
# only about 350 ps after the last rising edge before it at ss_hot, and S must hold until then.
TABLE_RISING = (6, 8)
TABLE_FALLING = (5, 7)
WINDOW_RISING = (0, 8)
WINDOW_FALLING = (0, 7)

PAIRS = [(15, 16), (7, 8), (23, 24)]


def render(template, values):
    return spicebench.render(HERE / template, values)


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
    """PWL sources for S4..S0 and LOAD. S settles before each toggle and holds past the previous capture."""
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
            move(name, edge_time(cycle) - CODE_LEAD - CONTROL_EDGE, vdd * ((new >> bit) & 1))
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
    ratios = measure.step_ratios(table_rise) + measure.step_ratios(table_fall)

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
    result["step_max_ps"] = max(steps["step_max"], falling_steps["step_max"]) * 1e12
    result["step_min_ps"] = min(steps["step_min"], falling_steps["step_min"]) * 1e12
    result["step_rise_max_ps"] = steps["step_max"] * 1e12
    result["step_fall_max_ps"] = falling_steps["step_max"] * 1e12
    result["step_fall_mean_ps"] = falling_steps["step_mean"] * 1e12
    result["step_fall_carry_ps"] = falling_steps["step_carry"] * 1e12
    result["step_ratio_min"] = min(ratios)
    result["step_ratio_max"] = max(ratios)
    result["span_side_min_ps"] = min(steps["span_below"], steps["span_above"],
                                     falling_steps["span_below"], falling_steps["span_above"]) * 1e12
    del result["span_below_ps"], result["span_above_ps"]
    result["delay_code16_ps"] = table_rise[16] * 1e12
    result["update_violations"] = violations
    result["update_worst_excess_ps"] = worst * 1e12
    result["update_cases"] = cases
    return result, table_rise, table_fall


def print_table(table_rise, table_fall):
    print("code table, delay from CLKIN to CLKOUT in ps: code, rising edge, falling edge")
    for code in range(32):
        print(f"  {code:2d}  {table_rise[code] * 1e12:9.3f}  {table_fall[code] * 1e12:9.3f}")


def main():
    env = environment()
    slots = schedule()
    cycles = LEAD + len(slots) * SLOT + TAIL
    table = env["folder"] / "pi_edges.txt"
    if table.exists():
        table.unlink()
    ngspice(env, "pi_tb", render("pi_tb.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "STDCELLS": env["stdcells"],
        "CLOCK_DELAY": f"{CLOCK_DELAY * 1e12:g}p", "PERIOD": f"{PERIOD * 1e12:g}p",
        "CONTROL": control_sources(slots, env["vdd"]),
        "STOP": f"{edge_time(cycles) * 1e9:.3f}n", "MAX_STEP": f"{MAX_STEP * 1e12:g}p",
        "TABLE": table,
    }))

    data = measure.read_table(table, ["v(clkin)", "v(clkout)", "i(vdut)"])
    power = -measure.average(data["time"], data["i(vdut)"], edge_time(LEAD + 2 * SLOT),
                             edge_time(LEAD + 32 * SLOT)) * env["vdd"]
    rising, falling = delays_by_edge(data, env["vdd"])
    result, table_rise, table_fall = figures(slots, rising, falling)
    print_table(table_rise, table_fall)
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
