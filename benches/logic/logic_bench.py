#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import ResultError, read_checks, read_reset  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODELS = ["rtl/models/loop_model.sv", "rtl/models/window_model.sv", "rtl/models/quad_model.sv"]

# one entry per check line that logic_tb.sv prints
EXPECTED = (
    ["search_fails_offset600mhz", "search_fails_offset-600mhz", "no_feedback_from_reset",
     "no_feedback_stop_at_3.00us", "no_feedback_stop_at_6.50us", "lock_from_reset",
     "band_steps_16_phases", "quad_start_from_wrong_codes", "quad_null_drift_both_ways",
     "quad_null_fast_drift_both_ways", "quad_held_code_after_a_move", "quad_held_first_code",
     "tracking_follows_drift", "relock_before_override", "override_5mhz_off_flags"]
    + [f"search_corner{corner}_phase{32.0 * index / 8.0 + 0.37 * corner:.1f}"
       for corner in range(3) for index in range(8)]
)


def rtl_files():
    return [line.strip() for line in (ROOT / "rtl/files.f").read_text().splitlines() if line.strip()]


def run(command, work):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / f"{Path(command[-1]).stem}_{command[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResultError(f"{' '.join(command[:2])} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = work / "logic_tb.vvp"
        run(["iverilog", "-g2012", "-I", "rtl/models", "-o", str(bench)] + MODELS + rtl_files()
            + ["benches/logic/logic_tb.sv"], work)
        checks, failed, figures = read_checks(run(["vvp", "-n", str(bench)], work), EXPECTED)

        reset = work / "reset_tb.vvp"
        run(["iverilog", "-g2012", "-o", str(reset), "benches/logic/reset_tb.sv"] + rtl_files(), work)
        unknown = read_reset(run(["vvp", "-n", str(reset)], work))
    except (OSError, ResultError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"missed check {name}: {checks[name][1]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_time_us = {figures.get('lock_time_us', float('nan')):.3f}")
    print(f"searches_on_best_band = {int(figures.get('searches_on_best_band', -1))}")
    print(f"checks = {len(checks)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
