import re

CHECK = re.compile(r"^check (\S+): (pass|FAIL) \((.*)\)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class ResultError(Exception):
    pass


def read_checks(text, expected):
    """Checks and figures of the logic bench; every expected check must appear exactly once."""
    checks, figures = {}, {}
    for line in text.splitlines():
        line = line.strip()
        match = CHECK.match(line)
        if match:
            name, verdict, detail = match.groups()
            if name in checks:
                raise ResultError(f"check {name} appears twice")
            checks[name] = (verdict == "pass", detail)
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in ("checks", "failures"):
        if key not in figures:
            raise ResultError(f"no '{key} = N' line, the bench did not finish")
    missing = sorted(set(expected) - set(checks))
    if missing:
        raise ResultError("checks missing: " + ", ".join(missing))
    unknown = sorted(set(checks) - set(expected))
    if unknown:
        raise ResultError("checks not expected: " + ", ".join(unknown))
    failed = [name for name, (passed, _) in checks.items() if not passed]
    if figures["checks"] != len(checks) or figures["failures"] != len(failed):
        raise ResultError("the bench's own totals disagree with its check lines")
    return checks, failed, figures


def read_reset(text):
    """Number of output bits seen unknown in the reset test."""
    values = [float(m.group(2)) for m in map(FIGURE.match, text.splitlines())
              if m and m.group(1) == "unknown_outputs"]
    if len(values) != 1:
        raise ResultError("the reset test printed no single 'unknown_outputs = N' line")
    if values[0] < 0 or values[0] != int(values[0]):
        raise ResultError("unknown_outputs is not a count")
    return int(values[0])
