#!/usr/bin/env python3
import sys
from pathlib import Path


def first_subckt(text):
    kept, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if inside or not kept:
            kept.append(line)
        if inside and word == ".ends":
            return "\n".join(kept) + "\n"
    raise ValueError("no complete .subckt in the netlist")


def main(path):
    file = Path(path)
    file.write_text(first_subckt(file.read_text()))


if __name__ == "__main__":
    main(sys.argv[1])
