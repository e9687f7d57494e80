#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["cgm_bias", "cmldiv2", "cml2cmos", "phaseinterp", "tspcdiv16"]

# name: transistors, res and cap, temperature, supply
CROSSINGS = {
    "ss_cold_low": ("ss", "typical", -40, 1.71),
    "ff_hot_low": ("ff", "typical", 125, 1.71),
    "ss_passives_low": ("ss", "low", 125, 1.71),
    "ff_passives_high": ("ff", "high", -40, 1.89),
}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def header(process, passives, temp, vdd):
    """A corner header in the kit's own sections, with res and cap moved apart from the transistors."""
    parameters = {"typical": "nom", "low": "low", "high": "high"}[passives]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/parameters_fet_{process}.spice",
              f".include {KIT}/continuous/parameters_res_{parameters}.spice",
              f".include {KIT}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    failed = False
    for name, (process, passives, temp, vdd) in CROSSINGS.items():
        point = folder / name
        point.mkdir(exist_ok=True)
        (point / ".spiceinit").write_text(SPICEINIT)
        corner_header = ROOT / "build" / "corner" / f"crossing_{name}.spice"
        corner_header.write_text(header(process, passives, temp, vdd))
        env = dict(os.environ, SIGNOFF_HEADER=str(corner_header), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_DIR=str(point), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=name,
                   CONV_SMALLEST_SWING="1")
        done = subprocess.run([sys.executable, str(HERE / "conv.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        print(f"== {name}: {process}, res and cap {passives}, {temp} C, {vdd} V")
        print(done.stdout + done.stderr, end="")
        failed |= done.returncode != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
