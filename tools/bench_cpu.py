#!/usr/bin/env python3
# CPU minutes of each bench in a signoff run, summed over its corners and samples from the cpu_s line
# that every bench prints. A bench folder with a run that printed no cpu_s is reported, not skipped.
import re
import sys
from pathlib import Path


def collect(spec):
    totals, missing = {}, {}
    for log in sorted(Path(spec).glob("*/*/command.log")):
        bench = log.parent.parent.name
        found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.M)
        if found:
            totals[bench] = totals.get(bench, 0.0) + float(found[-1])
        else:
            missing[bench] = missing.get(bench, 0) + 1
    return totals, missing


def main(spec):
    if not Path(spec).is_dir():
        print(f"bench_cpu: no folder {spec}")
        return 1
    totals, missing = collect(spec)
    if not totals and not missing:
        print(f"bench_cpu: no bench runs under {spec}")
        return 1
    for bench in sorted(set(totals) | set(missing)):
        line = f"{bench:8s} {totals.get(bench, 0.0) / 60:7.1f} CPU minutes"
        if bench in missing:
            line += f", {missing[bench]} runs without cpu_s"
        print(line)
    print(f"{'all':8s} {sum(totals.values()) / 60:7.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/easyquad/spec"))
