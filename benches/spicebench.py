import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked of it."""


# SIGNOFF'S ENVIRONMENT

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "stdcells": pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def print_cpu():
    """CPU seconds of the bench and every simulator it waited for, printed for the README's budget table."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {total:.1f}")


# DECKS

def render(template, values):
    """A deck from a template file, with every @KEY@ replaced; a key left over is an error."""
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{Path(template).name}: no value for {' '.join(sorted(set(left)))}")
    return text


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|could not find|singular matrix", re.M)


def ngspice(env, name, text):
    deck = env["folder"] / f"{name}.sp"
    deck.write_text(text)
    log = env["folder"] / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["folder"], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name} ({reason}); see {log}")
    return done.stdout


def printed(text, name):
    """Values that ngspice's print wrote for one name, in order."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    return [float(value) for value in found]


# TABLES WRITTEN BY NGSPICE

def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    file = Path(path)
    if not file.is_file():
        raise MeasureError(f"{file}: no such table")
    lines = [line.split() for line in file.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{file}: fewer than two rows")
    header = [word.lower() for word in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{file}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{file}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{file}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{file}: time runs backwards")
    table = {"time": rows[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasureError(f"{file}: no column {name}")
        table[name] = rows[:, header.index(name.lower())]
    return table
