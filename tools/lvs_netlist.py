#!/usr/bin/env python3
# Writes a cell's netlist for LVS: the schematic's ideal capacitors are its wire and load estimates,
# which the layout replaces with drawn wiring, so they are dropped. Every kit capacitor is an X element.
import re
import sys
from pathlib import Path

ESTIMATE = re.compile(r"^C\S*\s+\S+\s+\S+\s+[0-9.]+[a-z]*\b", re.I)


def without_estimates(text):
    if not re.search(r"^\.subckt\s", text, re.I | re.M) or not re.search(r"^\.ends", text, re.I | re.M):
        raise ValueError("no complete .subckt in the netlist")
    kept, dropped = [], 0
    for line in text.splitlines():
        if line[:1] in "Cc":
            if not ESTIMATE.match(line):
                raise ValueError(f"unexpected capacitor line: {line}")
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(source, target):
    text, dropped = without_estimates(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {dropped} estimate capacitors dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lvs_netlist.py SCHEMATIC_NETLIST LVS_NETLIST")
    main(sys.argv[1], sys.argv[2])
