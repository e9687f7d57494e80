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


def junctions(words):
    """Area and perimeter of each source and drain net of a transistor line."""
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    drain, source = plain[0], plain[2]
    found = {}
    for side, net in (("d", drain), ("s", source)):
        for kind in ("a", "p"):
            name = f"{kind}{side}"
            if name not in params:
                continue
            try:
                value = float(params[name])
            except ValueError:
                raise NetlistError(f"{words[0]}: unreadable {name}={params[name]}") from None
            found[net, kind] = found.get((net, kind), 0.0) + value
    return found


def written(words, count, totals):
    """The first copy's line with m = count and the copies' mean source and drain junctions.
    Magic gives an inner finger half of each shared strip and an outer finger a whole one, so
    the first finger's figures times m would misstate the junctions on both nets."""
    if not totals:
        return " ".join(words + [f"m={count}"])
    plain = [w for w in words[1:] if "=" not in w]
    drain, source = plain[0], plain[2]
    share = 2 if drain == source else 1
    values = {}
    for side, net in (("d", drain), ("s", source)):
        for kind in ("a", "p"):
            if (net, kind) in totals:
                values[f"{kind}{side}"] = totals[net, kind] / count / share
    out = []
    for word in words:
        name = word.split("=", 1)[0].lower() if "=" in word else None
        out.append(f"{name}={values[name]:.6g}" if name in values else word)
    return " ".join(out + [f"m={count}"])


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
            out.extend(written(first, count, totals) for first, count, totals in groups.values())
            groups.clear()
            out.append(line)
            inside = False
        elif inside and words and words[0][0] in "Xx":
            key = device_key(words)
            first, count, totals = groups.get(key, (words, 0, {}))
            if len(key) == 5:
                for part, value in junctions(words).items():
                    totals[part] = totals.get(part, 0.0) + value
            groups[key] = (first, count + 1, totals)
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
