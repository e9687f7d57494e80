#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

FOUR_TERMINAL = ("fet",)


class NetlistError(Exception):
    pass


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def device_key(words):
    """Parallel copies share model, size and terminals (a transistor's source and drain either way)."""
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if not plain:
        raise NetlistError(f"unreadable device line: {' '.join(words)}")
    model, nets = plain[-1], plain[:-1]
    if "m" in params:
        raise NetlistError(f"{words[0]} is already multiplied")
    size = (params.get("w"), params.get("l"))
    if any(tag in model for tag in FOUR_TERMINAL):
        if len(nets) != 4:
            raise NetlistError(f"{words[0]}: a transistor needs four nets")
        drain, gate, source, body = nets
        return (model, size, gate, body, frozenset((drain, source)))
    return (model, size, tuple(nets))


def merge(text):
    """The netlist with every set of parallel devices written once with m = their count."""
    out, groups = [], OrderedDict()
    inside = False
    for line in join_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            out.append(line)
        elif words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(f"{first} m={count}" for first, count in groups.values())
            groups.clear()
            out.append(line)
            inside = False
        elif inside and words and words[0][0] in "Xx":
            key = device_key(words)
            first, count = groups.get(key, (line, 0))
            groups[key] = (first, count + 1)
        else:
            out.append(line)
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    if not any(re.match(r"(?i)\.subckt\s", line) for line in out):
        raise NetlistError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main():
    source, target = sys.argv[1:3]
    try:
        text = merge(open(source).read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
