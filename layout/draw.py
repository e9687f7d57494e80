#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
OUT = os.path.join(ROOT, "build", "layout")
GRID = 0.005

# RULES USED BY THE DRAWING (um)
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
STUB_WIDTH = 0.2
PAD = 0.32              # metal around a via1 or via2
TAP_SPACING = 5.0       # longest stretch of a row without a substrate or well tap
GAP = 0.8               # between neighbouring devices
ROW_GAP = 0.5           # between a device row and the channel
FINGER_MAX = 13.0       # widest finger of a long-channel bank, for the latch-up distance to its tap strip
FOLD = 3.0              # widest finger of a short-channel device, for short gate bars and drain strips
BAR_DEPTH = 1.2         # between the two bar levels over a row

# Cells whose devices are folded less: the converter's swing nodes take their pins where they stand,
# so fewer and longer strips carry less wiring than folded ones.
FOLD_OF = {"cml2cmos": 12.0}

# Cells drawn as two mirror halves, so that the true and complement paths get equal wiring: the
# untwinned group first, then the left half in order and each left element's twin in reverse order.
# The keepers that cross between the halves meet in the middle.
MIRRORED = {
    "cml2cmos": {
        "left": ["XC1", "XR1", "XMa5", "XMa1", "XMa2", "XMa3", "XMa4", "XMK3p", "XMK3n", "XMa6", "XMa7",
                 "XMa10", "XMa11", "XMK1p", "XMK1n"],
        "centre": ["XR3", "XR4"],
        "twin": {"XC1": "XC2", "XR1": "XR2", "XMK1p": "XMK2p", "XMK1n": "XMK2n", "XMK3p": "XMK4p",
                 "XMK3n": "XMK4n", "XMa": "XMb"},
    },
}

# Nets kept short ahead of the others when the row is ordered (by name prefix): the interpolator's
# stage nodes, whose wiring adds to the delay that the unit capacitors step.
CRITICAL = {"phaseinterp": ("mid", "bot", "dum", "in", "xp", "xn")}

# Cells whose stages are drawn as compact groups in signal order: per stage, the devices on its
# core nets (by name prefix and stage number) and then its bank, which only feeds the core.
STAGED = {"phaseinterp": {"core": ("mid", "bot", "dum"), "bank": ("xp", "xn"),
                          "code": ("ck", "ckb", "sel", "selb"), "spread": ("VDD", "VSS", "vbleed"),
                          "clocks": ("ck", "in"), "flops": r"XM[PN](SY[0-9A-Z])[a-z]"}}

# Differential pairs whose tracks run side by side over the same length, next to the row that feeds
# them, so that both nets of a pair get nearly the same wiring.
PAIRED = {"cmldiv2": [("IP", "IN"), ("QP", "QN")]}

# Nets that get no channel track: a metal4 bar over each row takes their pins where they are, and a
# metal4 joint crosses the channel at the outer end of the net. Each row has a bar level at the pins
# and one deeper into the row. Of each pair, the first net uses the P row's pin level and the N row's
# deep level, and the second the reverse, so that the two carry the same wiring and neither joint
# crosses a bar of the other.
BARRED = {"cml2cmos": ("net7", "net11")}

RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


# NETLIST
def read_subckt(path, name):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        words = re.sub(r"'[^']*'", "0", line).split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            devices.append(words)
    if ports is None:
        sys.exit(f"no subcircuit {name} in {path}")
    return ports, devices


def params_of(words):
    text = " ".join(words)
    found = {}
    for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", text):
        found[key] = value
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip("'"))
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def classify(words, fold=FOLD):
    """One schematic element as (kind, generator parameters, terminal nets)."""
    name = words[0]
    if name[0] in "Cc":
        return None                                   # wire estimate, left to extraction
    plain = [w for w in words[1:] if "=" not in w]
    model = plain[-1]
    nets = plain[:-1]
    p = params_of(words[1:])
    mult = int(number(p.get("mult", p.get("m", "1"))))
    if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        drain, gate, source, body = nets
        nf = int(number(p.get("nf", "1")))
        width = number(p["W"]) / nf
        length = number(p["L"])
        fingers = nf * mult
        # Long-channel banks (current sources) are redrawn as fewer, wider fingers of the same total
        # width, because Magic extracts every finger as its own device.
        if length >= 0.5 and width >= 5 and fingers >= 8:
            total = width * fingers
            fingers = math.ceil(total / FINGER_MAX)
            width = total / fingers
        # Wide switching devices are folded into fingers of at most the cell's fold width (3 um
        # unless listed): their gate bars and drain strips are the wiring of the nodes they drive.
        elif length < 0.5 and width > fold:
            total = width * fingers
            fingers = math.ceil(total / fold)
            width = total / fingers
        params = {"w": snap(width), "l": length, "nf": fingers}
        return (model, params, {"d": drain, "g": gate, "s": source, "b": body})
    if model == "sky130_fd_pr__res_high_po":
        a, b, body = nets
        width = number(p["W"])
        if mult != 1 or width not in RES_WIDTHS:
            raise ValueError(f"{name}: no drawn form for this resistor")
        gen = f"sky130_fd_pr__res_high_po_{RES_WIDTHS[width]}"
        return (gen, {"w": width, "l": number(p["L"])}, {"a": a, "b": b, "body": body})
    if model == "sky130_fd_pr__cap_mim_m3_1":
        top, bottom = nets
        rows = max(d for d in range(1, int(mult ** 0.5) + 1) if mult % d == 0)
        return ("mim", {"w": number(p["W"]), "l": number(p["L"]), "nx": mult // rows, "ny": rows},
                {"top": top, "bottom": bottom})
    raise ValueError(f"{name}: model {model} has no drawn form")


# MAGIC
def run_magic(script, workdir, tag):
    path = os.path.join(workdir, f"{tag}.tcl")
    with open(path, "w") as handle:
        handle.write(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                            cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"magic failed on {path}")
    return result.stdout


def generator_params(kind, params):
    if kind == "mim":
        return "sky130_fd_pr__cap_mim_m3_1", params
    if "fet" in kind:
        # Gate contacts on the channel side, where the gate pin is. The generator still alternates
        # them between both ends on short gates.
        facing = {"topc": 1, "botc": 0} if "nfet" in kind else {"topc": 0, "botc": 1}
        extra = {"guard": 0, **facing, "viasrc": 100, "viadrn": 100,
                 "viagate": 100, "full_metal": 1}
        return kind, {**params, **extra}
    return kind, {**params, "guard": 0}


def draw_call(kind, params):
    gen, values = generator_params(kind, params)
    pairs = " ".join(f"{k} {v}" for k, v in values.items())
    return f"sky130::{gen}_draw [dict merge [sky130::{gen}_defaults] {{{pairs}}}]"


def probe(prefix, variants, workdir):
    """Draw each device form once as its own cell and read back its shapes."""
    script = []
    for index, (kind, params) in enumerate(variants):
        script += [f"load {prefix}{index} -force", draw_call(kind, params),
                   f"save {prefix}{index}", f"gds write {prefix}{index}.gds"]
    run_magic("\n".join(script), workdir, f"{prefix}probe")
    shapes = []
    for index in range(len(variants)):
        layout = kdb.Layout()
        layout.read(os.path.join(workdir, f"{prefix}{index}.gds"))
        top = layout.top_cell()
        found = {}
        for layer in layout.layer_indices():
            info = layout.get_info(layer)
            boxes = []
            for it in top.begin_shapes_rec(layer):
                box = it.shape().bbox().transformed(it.trans())
                boxes.append((box.left * layout.dbu, box.bottom * layout.dbu,
                              box.right * layout.dbu, box.top * layout.dbu))
            found[(info.layer, info.datatype)] = boxes
        shapes.append(found)
    return shapes


def bbox(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# CELL DRAWING
# Drawing operations keep the row they belong to; the P row and the port risers move up by
# the channel's height once the tracks are known.
class Cell:
    def __init__(self, name):
        self.name = name
        self.ops = []             # (row, tcl or painter tuple)
        self.pins = []            # (x, y, net, row, has_via) stub from here to the net's track
        self.top = {"n": 0.0, "p": 0.0}
        self.devices = {}
        self.port_x = {}          # x of each port's riser, placed before the port's first device

    def device(self, kind, params):
        return self.devices[element_key(kind, params)]

    def paint(self, row, layer, x0, y0, x1, y1):
        self.ops.append((row, ("paint", layer, x0, y0, x1, y1)))

    def via1(self, row, x, y):
        h = PAD / 2
        self.paint(row, "metal1", x - 0.13, y - h, x + 0.13, y + h)
        self.paint(row, "metal2", x - 0.13, y - h, x + 0.13, y + h)
        self.paint(row, "via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, row, x, y):
        self.paint(row, "metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint(row, "metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint(row, "via2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def bar_via(self, row, x, y):
        # minimum vias from metal2 to metal4, narrow enough to sit between the stubs of neighbouring
        # strips; the metal3 island is stretched to its minimum area
        self.paint(row, "metal2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.paint(row, "metal3", x - 0.165, y - 0.375, x + 0.165, y + 0.375)
        self.paint(row, "via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
        self.paint(row, "via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.paint(row, "metal4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, row, x, y):
        self.paint(row, "metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.paint(row, "metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.paint(row, "via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def emit(self, offsets):
        lines = []
        for row, op in self.ops:
            dy = offsets[row]
            if op[0] == "paint":
                _, layer, x0, y0, x1, y1 = op
                lines.append(f"box {um(x0)} {um(y0 + dy)} {um(x1)} {um(y1 + dy)}\npaint {layer}")
            elif op[0] == "place":
                _, device, x, y = op
                lines.append(f"box {um(x)} {um(y + dy)} {um(x)} {um(y + dy)}\n"
                             f"getcell {device} child 0 0")
            elif op[0] == "tcl":
                lines.append(op[1])
            elif op[0] == "label":
                _, net, x0, y0, x1, y1, layer = op
                lines.append(f"box {um(x0)} {um(y0 + dy)} {um(x1)} {um(y1 + dy)}\n"
                             f"label {net} c {layer}\nport make")
        return "\n".join(lines)


def shapes_bbox(shape):
    return bbox([b for boxes in shape.values() for b in boxes])


def draw_mos(cell, kind, params, nets, shape, x, row):
    """A transistor with its gate fingers strapped on the right; pins face the channel."""
    diff = bbox(shape[(65, 20)])
    metal = shape[(68, 20)]
    strips = sorted((b for b in metal if b[1] <= diff[1] + 0.01 and b[3] >= diff[3] - 0.01),
                    key=lambda b: b[0])
    pads = [b for b in metal if b not in strips]
    whole = shapes_bbox(shape)
    right = max(b[2] for b in metal) + 0.3
    cx = x - whole[0]
    # N devices hang below the channel, P devices stand above it
    cy = -ROW_GAP - whole[3] if row == "n" else ROW_GAP - whole[1]
    cell.ops.append((row, ("place", cell.device(kind, params), cx, cy)))
    ys = []
    for group in ([b for b in pads if b[1] > diff[3]], [b for b in pads if b[3] < diff[1]]):
        if group:
            g = bbox(group)
            cell.paint(row, "metal1", cx + g[0], cy + g[1], cx + right + 0.26, cy + g[3])
            ys += [g[1], g[3]]
    cell.paint(row, "metal1", cx + right, cy + min(ys), cx + right + 0.26, cy + max(ys))
    gate_y = cy + (max(ys) - PAD / 2 if row == "n" else min(ys) + PAD / 2)
    cell.pins.append((cx + right + 0.13, gate_y, nets["g"], row, True))
    for index, strip in enumerate(strips):
        sx = cx + (strip[0] + strip[2]) / 2
        sy = cy + (strip[3] - PAD / 2 if row == "n" else strip[1] + PAD / 2)
        cell.pins.append((sx, sy, nets["s"] if index % 2 == 0 else nets["d"], row, True))
    # a tap strip along the far side keeps every finger within the latch-up distance of a tap
    far = cy + whole[1] - 0.4 - 0.5 if row == "n" else cy + whole[3] + 0.4
    tap_x = cx + right + 0.26 + 0.5
    tap_strip(cell, row, cx + whole[0], far, cx + whole[2])
    cell.paint(row, "metal1", cx + whole[0], far, tap_x + 0.13, far + 0.5)
    cell.pins.append((tap_x, far + 0.25, "VSS" if row == "n" else "VDD", row, True))
    cell.top[row] = max(cell.top[row], abs(far if row == "n" else far + 0.5))
    return tap_x + 0.13 - (cx + whole[0])


def draw_res(cell, kind, params, nets, shape, x):
    """A resistor standing in the N row; its lower end climbs past the body in metal2."""
    pads = sorted(shape[(68, 20)], key=lambda b: b[1])
    whole = shapes_bbox(shape)
    cx = x - whole[0]
    cy = -ROW_GAP - whole[3]
    cell.ops.append(("n", ("place", cell.device(kind, params), cx, cy)))
    low, high = pads[0], pads[-1]
    cell.pins.append((cx + (high[0] + high[2]) / 2, cy + high[3] - PAD / 2, nets["a"], "n", True))
    side = cx + whole[2] + 0.4
    low_y = cy + (low[1] + low[3]) / 2
    cell.paint("n", "metal1", cx + low[0], cy + low[1], side + PAD / 2, cy + low[3])
    cell.pins.append((side, low_y, nets["b"], "n", True))
    cell.top["n"] = max(cell.top["n"], abs(cy + whole[1]))
    return side + PAD / 2 - x


def draw_mim(cell, params, nets, shape, x):
    """Unit capacitors in an array, each its own device on the shared plates. The top plates join
    in metal4 below the array and come down there; the bottom plates join in metal4 above it and
    come down through a via on the first plate."""
    plates = shape[(70, 20)]
    capms = shape[(89, 44)]
    metal4 = shape[(71, 20)]
    whole = shapes_bbox(shape)
    low4 = min(b[1] for b in metal4)
    high4 = max(b[3] for b in metal4)
    cx = x - whole[0]
    cy = ROW_GAP + 0.5 - (low4 - 2.0)
    cell.ops.append(("p", ("place", cell.device("mim", params), cx, cy)))
    over_capm = [b for b in metal4 if any(c[0] <= (b[0] + b[2]) / 2 <= c[2] for c in capms)]
    beside = [b for b in metal4 if b not in over_capm]
    for box in over_capm:
        cell.paint("p", "metal4", cx + box[0], cy + low4 - 2.0, cx + box[2], cy + box[3])
    for box in beside:
        cell.paint("p", "metal4", cx + box[0], cy + box[1], cx + box[2], cy + high4 + 1.4)
    top_bar = bbox(over_capm)
    cell.paint("p", "metal4", cx + top_bar[0], cy + low4 - 2.0, cx + top_bar[2], cy + low4 - 1.4)
    if beside:
        side_bar = bbox(beside)
        cell.paint("p", "metal4", cx + side_bar[0], cy + high4 + 0.8, cx + side_bar[2], cy + high4 + 1.4)
    first = min(over_capm, key=lambda b: b[0])
    tx, ty = cx + (first[0] + first[2]) / 2, cy + low4 - 1.7
    cell.via3("p", tx, ty)
    cell.via2("p", tx, ty)
    plate = min(plates, key=lambda b: (b[0], b[1]))
    bx, by = cx + plate[2] - 0.3, cy + plate[1] + 0.3
    cell.via2("p", bx, by)
    cell.pins.append((tx, ty, nets["top"], "p", False))
    cell.pins.append((bx, by, nets["bottom"], "p", False))
    cell.top["p"] = max(cell.top["p"], cy + high4 + 1.4)
    return whole[2] - whole[0]


def tap_strip(cell, row, x0, y0, x1):
    """Substrate (N row) or well (P row) contact 0.5 um tall from x0 to x1, under metal1."""
    contact, diff = ("psc", "psd") if row == "n" else ("nsc", "nsd")
    cell.paint(row, diff, x0 - 0.05, y0, x1 + 0.05, y0 + 0.5)
    cell.paint(row, contact, x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + 0.4)
    cell.paint(row, "locali", x0, y0, x1, y0 + 0.5)
    cell.paint(row, "mcon", x0 + 0.165, y0 + 0.165, x1 - 0.165, y0 + 0.335)


def draw_tap(cell, row, x):
    """A substrate tap in the N row or a well tap in the P row, with its pin."""
    contact, diff = ("psc", "psd") if row == "n" else ("nsc", "nsd")
    y0 = -ROW_GAP - 0.5 if row == "n" else ROW_GAP
    cell.paint(row, diff, x - 0.05, y0, x + 0.55, y0 + 0.5)
    cell.paint(row, contact, x + 0.1, y0 + 0.1, x + 0.4, y0 + 0.4)
    cell.paint(row, "locali", x, y0, x + 0.5, y0 + 0.5)
    cell.paint(row, "mcon", x + 0.165, y0 + 0.165, x + 0.335, y0 + 0.335)
    cell.paint(row, "metal1", x, y0, x + 0.5, y0 + 0.5)
    pin_y = y0 + 0.5 - PAD / 2 if row == "n" else y0 + PAD / 2
    cell.pins.append((x + 0.25, pin_y, "VSS" if row == "n" else "VDD", row, True))


def element_key(kind, params):
    return (kind, tuple(sorted(params.items())))


def order_items(items, widths, critical=(), steps=40000, fixed=()):
    """Device order along the row that keeps signal nets short: annealing on the summed span of
    every net, supplies weighted lightly, from the given order and a fixed seed. The items whose
    indices are in fixed keep their order among themselves."""
    import random
    generator = random.Random(1)
    nets = {}
    for index, (_, _, _, terminals) in enumerate(items):
        for net in sorted(set(terminals.values())):
            nets.setdefault(net, []).append(index)
    weight = {net: 0.05 if net in ("VDD", "VSS") else 10.0 if net.startswith(critical) else 1.0
              for net in nets}
    members = [(weight[net], indices) for net, indices in nets.items() if len(indices) > 1]

    def cost(order):
        position = [0.0] * len(order)
        x = 0.0
        for item in order:
            position[item] = x + widths[item] / 2
            x += widths[item]
        return sum(w * (max(position[i] for i in group) - min(position[i] for i in group))
                   for w, group in members)

    order = list(range(len(items)))
    current = cost(order)
    if len(order) < 3:
        return items
    temperature = current / len(members)
    for step in range(steps):
        a, b = generator.sample(range(len(order)), 2)
        trial = order[:]
        if generator.random() < 0.5:
            if trial[a] in fixed or trial[b] in fixed:
                continue
            trial[a], trial[b] = trial[b], trial[a]
        else:
            if trial[a] in fixed:
                continue
            trial.insert(b, trial.pop(a))
        value = cost(trial)
        heat = temperature * (1 - step / steps) + 1e-9
        if value < current or generator.random() < math.exp((current - value) / heat):
            order, current = trial, value
    return [items[i] for i in order]


def stage_of(nets, prefixes):
    """The stage number of the first net named by one of prefixes and a number, or None."""
    for net in nets.values():
        match = re.fullmatch(r"([a-z]+)(\d+)", net)
        if match and match.group(1) in prefixes:
            return int(match.group(2))
    return None


def stage_order(items, plan):
    """The annealed order with each stage's core and bank gathered where its first core device
    stood: the core first, in annealed order, then the bank."""
    groups = {}
    for item in items:
        core = stage_of(item[3], plan["core"])
        if core is not None:
            groups.setdefault(core, ([], []))[0].append(item)
            continue
        bank = stage_of(item[3], plan["bank"])
        if bank is not None:
            groups.setdefault(bank, ([], []))[1].append(item)
    order, placed = [], set()
    for item in items:
        stage = stage_of(item[3], plan["core"])
        if stage is None:
            stage = stage_of(item[3], plan["bank"])
        if stage is None:
            order.append(item)
        elif stage not in placed:
            placed.add(stage)
            order += groups[stage][0] + groups[stage][1]
    return order


def home_order(items, widths, plan):
    """The staged order with the code path cut into pieces, each placed just ahead of the stage whose
    clock or select it uses. A device with neither goes with most of the devices it shares a net
    with, and one that no such vote reaches leads the row."""
    order = stage_order(items, plan)
    staged = {item[0] for item in order if stage_of(item[3], plan["core"] + plan["bank"]) is not None}
    home = {}
    for item in order:
        if item[0] not in staged:
            stage = stage_of(item[3], plan["code"])
            if stage is not None:
                home[item[0]] = stage
    logic = [item for item in order if item[0] not in staged]
    shared = {}
    for item in logic:
        for net in set(item[3].values()) - set(plan["spread"]):
            shared.setdefault(net, []).append(item[0])
    for _ in range(len(logic)):
        changed = False
        for item in logic:
            if item[0] in home:
                continue
            votes = [home[other] for net in set(item[3].values()) - set(plan["spread"])
                     for other in shared[net] if other in home]
            if votes:
                home[item[0]] = max(sorted(set(votes)), key=votes.count)
                changed = True
        if not changed:
            break
    stages = sorted({stage_of(item[3], plan["core"] + plan["bank"]) for item in order if item[0] in staged})
    result = [item for item in logic if home.get(item[0], 0) < stages[0]]
    for stage in stages:
        result += [item for item in logic if home.get(item[0]) == stage]
        result += [item for item in order if stage_of(item[3], plan["core"] + plan["bank"]) == stage
                   and item[0] in staged]
    if len(result) != len(items):
        sys.exit("the staged order lost a device")

    # The code path is then annealed between the stages, which stay whole and in order. Each
    # synchroniser flip-flop moves as one piece, where its first device stood. The clocks and stage
    # inputs count ten times as much as the other nets, because they must swing within half a
    # period through small inverters.
    units, unit_of = [], {}
    for item in result:
        flop = re.fullmatch(plan["flops"], item[0])
        if item[0] in staged:
            key = ("stage", stage_of(item[3], plan["core"] + plan["bank"]))
        elif flop:
            key = ("flop", flop.group(1))
        else:
            key = ("device", item[0])
        if key not in unit_of:
            unit_of[key] = len(units)
            units.append((key[1] if key[0] == "stage" else None, []))
        units[unit_of[key]][1].append(item)
    blocks = []
    for index, (_, members) in enumerate(units):
        nets = sorted({net for member in members for net in member[3].values()})
        blocks.append((index, None, None, dict(enumerate(nets))))
    sizes = [sum(widths[member[0]] for member in members) for _, members in units]
    fixed = {index for index, (stage, _) in enumerate(units) if stage is not None}
    ordered = order_items(blocks, sizes, plan["clocks"], steps=150000, fixed=fixed)
    return [item for block in ordered for item in units[block[0]][1]]


def mirror_order(items, plan):
    """Left half, centre, right half in reverse; twin nets by matching the twins' terminals."""
    by_name = {item[0]: item for item in items}

    def twin_of(element):
        for left, right in plan["twin"].items():
            if element.startswith(left) and (element == left or left.startswith("XM") and left[-1] in "ab"):
                return right + element[len(left):]
        raise KeyError(element)

    left = [by_name[e] for e in plan["left"]]
    right = [by_name[twin_of(e)] for e in plan["left"]]
    # A twin resistor whose ends are named the other way round is drawn turned, so that the end
    # climbing past the body carries the twin of the same net on both sides.
    for index, (a, b) in enumerate(zip(left, right)):
        if set(b[3]) >= {"a", "b"} and (a[3]["a"] == b[3]["b"] or a[3]["b"] == b[3]["a"]):
            right[index] = (*b[:3], {**b[3], "a": b[3]["b"], "b": b[3]["a"]})
    centre = [by_name[e] for e in plan["centre"]]
    if len(left) + len(right) + len(centre) != len(items):
        sys.exit("the mirror plan does not hold every element")
    twins = {}
    for a, b in zip(left, right):
        for terminal, net in a[3].items():
            other = b[3][terminal]
            if net != other and net not in ("VDD", "VSS"):
                twins[net], twins[other] = other, net
    pairs = {a[0]: b[0] for a, b in zip(left, right)}
    return centre + left + right[::-1], twins, pairs


def risers_after(cell, nets, x):
    for net in nets:
        cell.port_x[net] = x + 0.6
        x += 1.2
    return x


def place_leaf(name, spice, workdir, push=None, cache={}):
    ports, elements = read_subckt(spice, name)
    items = []
    for words in elements:
        item = classify(words, FOLD_OF.get(name, FOLD))
        if item:
            items.append((words[0], *item))
    variants = []
    for _, kind, params, _ in items:
        if element_key(kind, params) not in [element_key(*v) for v in variants]:
            variants.append((kind, params))
    keys = [element_key(*v) for v in variants]
    if name not in cache:
        cache[name] = probe(f"{name}_dev", variants, workdir)
    shapes = cache[name]
    push = push or {}

    widths = [shapes_bbox(shapes[keys.index(element_key(kind, params))]) for _, kind, params, _ in items]
    twins, pairs = {}, {}
    if name in MIRRORED:
        items, twins, pairs = mirror_order(items, MIRRORED[name])
    else:
        room = [b[2] - b[0] + 2.0 for b in widths]
        if (name, "order") not in cache:
            order = order_items(items, room, CRITICAL.get(name, ()))
            if name in STAGED:
                by_element = {item[0]: span for item, span in zip(items, room)}
                order = home_order(order, by_element, STAGED[name])
            cache[name, "order"] = order
        items = cache[name, "order"]

    cell = Cell(name)
    cell.twins = twins
    cell.owner = []
    cell.devices = {key: f"{name}_dev{i}" for i, key in enumerate(keys)}
    supplies = {"n": "VSS", "p": "VDD"}
    # each port rises just before its first device; in a mirrored cell the twin net rises just
    # after the twin device, with no label where it is no port
    before, after, risen = {}, {}, set()
    for element, _, _, nets in items:
        if element in pairs.values():
            continue
        for net in nets.values():
            if net in ports and net not in risen:
                before.setdefault(element, []).append(net)
                risen.add(net)
                twin = twins.get(net)
                if element in pairs and twin and twin not in risen:
                    after.setdefault(pairs[element], []).append(twin)
                    risen.add(twin)
    for element, _, _, nets in items:
        for net in nets.values():
            if net in ports and net not in risen:
                before.setdefault(element, []).append(net)
                risen.add(net)

    # The N and P rows keep their own cursors, and a device starts no earlier than the last device
    # of the other row, so the nfet and pfet of a gate share a column.
    cursor = {"n": 0.0, "p": 0.0}
    start = {"n": 0.0, "p": 0.0}
    since_tap = {"n": TAP_SPACING, "p": TAP_SPACING}

    def risers(nets):
        if nets:
            x = risers_after(cell, nets, max(cursor.values()))
            cursor["n"] = cursor["p"] = start["n"] = start["p"] = x

    for element, kind, params, nets in items:
        shape = shapes[keys.index(element_key(kind, params))]
        risers(before.get(element, []))
        row = "p" if "pfet" in kind or kind == "mim" else "n"
        other = "n" if row == "p" else "p"
        x = max(cursor[row], start[other]) + push.get(element, 0.0)
        if "fet" in kind and nets["b"] != supplies[row]:
            sys.exit(f"{name}/{element}: body on {nets['b']}; the drawn rows tie it to {supplies[row]}")
        if kind != "mim" and since_tap[row] >= TAP_SPACING and not twins:
            draw_tap(cell, row, x)
            x += 0.5 + GAP
            since_tap[row] = 0.0
        start[row] = x
        if kind == "mim":
            used = draw_mim(cell, params, nets, shape, x) + 1.5 * GAP
        elif "fet" in kind:
            used = draw_mos(cell, kind, params, nets, shape, x, row)
        else:
            used = draw_res(cell, kind, params, nets, shape, x)
        cell.owner += [element] * (len(cell.pins) - len(cell.owner))
        cursor[row] = x + used + GAP
        since_tap[row] += used + GAP
        risers(after.get(element, []))
    x = max(cursor.values())
    draw_tap(cell, "n", x)
    draw_tap(cell, "p", x + 0.7)
    cell.owner += [None] * (len(cell.pins) - len(cell.owner))
    x += 1.2 + GAP
    well_end = x
    return cell, ports, x, well_end, [item[0] for item in items]


def stub_clashes(cell, ends):
    """Pairs of an N-row and a P-row pin whose metal2 stubs would meet, or of one net would pass
    closer than the spacing rule without lining up."""
    clashes = []
    lower = [(p, o) for p, o in zip(cell.pins, cell.owner) if p[3] == "n"]
    upper = [(p, o) for p, o in zip(cell.pins, cell.owner) if p[3] == "p"]
    upper.sort(key=lambda entry: entry[0][0])
    xs = [entry[0][0] for entry in upper]
    import bisect
    for (nx, _, nnet, _, _), nowner in lower:
        low = bisect.bisect_left(xs, nx - 0.55)
        high = bisect.bisect_right(xs, nx + 0.55)
        for (px, _, pnet, _, _), powner in upper[low:high]:
            if ends[nnet]["n"] + 0.6 > ends[pnet]["p"] and (pnet != nnet or abs(px - nx) > 0.001):
                clashes.append((nowner, powner))
    return clashes


def route_leaf(cell, ports, well_end):
    """Tracks in metal1 across the channel, one net each, metal2 stubs from every pin,
    and a metal2 riser for each port at the right-hand end."""
    port_x = cell.port_x
    missing = [net for net in ports if net not in port_x]
    labelled = set(ports)
    if missing:
        sys.exit(f"{cell.name}: ports with no device: {missing}")
    spans = {}
    for px, _, net, _, _ in cell.pins:
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    for net, px in port_x.items():
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    for first, second in PAIRED.get(cell.name, []):
        both = spans[first] + spans[second]
        spans[first] = spans[second] = (min(both), max(both))
    # The ground track runs next to the N row and the supply track next to the P row; the others
    # are packed left to right and then sorted so that nets fed mostly from one row lie near it.
    tracks = []                                    # last x end of each track
    members = []
    barred = BARRED.get(cell.name, ())
    if set(barred) & set(ports):
        sys.exit(f"{cell.name}: a port cannot be barred")
    for net in sorted(spans, key=lambda n: spans[n][0]):
        if net in ("VSS", "VDD") or net in barred:
            continue
        low, high = spans[net]
        twin = getattr(cell, "twins", {}).get(net)
        shared = [i for i, group in enumerate(members) if twin in group and tracks[i] + 1.0 < low]
        if shared:
            tracks[shared[0]] = high
            members[shared[0]].append(net)
            continue
        for index, end in enumerate(tracks):
            if end + 1.0 < low:
                tracks[index] = high
                members[index].append(net)
                break
        else:
            tracks.append(high)
            members.append([net])
    side = {}
    for _, _, net, row, _ in cell.pins:
        side.setdefault(net, []).append(1.0 if row == "p" else -1.0)
    members.sort(key=lambda group: sum(sum(side.get(n, [0])) / len(side.get(n, [0])) for n in group) / len(group))
    for first, second in reversed(PAIRED.get(cell.name, [])):
        pair = [group for group in members if first in group or second in group]
        if len(pair) != 2:
            sys.exit(f"{cell.name}: {first} and {second} share a track")
        rest = [group for group in members if group not in pair]
        members = pair + rest if sum(side.get(first, [0])) < 0 else rest + pair
    members = [["VSS"]] + members + [["VDD"]]
    tracks = members
    track_of = {net: index for index, group in enumerate(members) for net in group if net in spans}
    height = (len(tracks) + 1) * TRACK_PITCH
    track_y = {net: (i + 1) * TRACK_PITCH for net, i in track_of.items()}
    ends = {net: {"n": y, "p": y} for net, y in track_y.items()}
    if barred:
        pin_y = {row: [p[1] + (height if row == "p" else 0.0) for p in cell.pins if p[2] in barred and p[3] == row]
                 for row in ("n", "p")}
        levels = {"n": (max(pin_y["n"]), max(pin_y["n"]) - BAR_DEPTH),
                  "p": (min(pin_y["p"]), min(pin_y["p"]) + BAR_DEPTH)}
        for index, net in enumerate(barred):
            first = index % 2 == 0
            ends[net] = {"n": levels["n"][1 if first else 0], "p": levels["p"][0 if first else 1]}
    cell.ends = ends
    for net, (low, high) in spans.items():
        if net in barred:
            continue
        y = track_y[net]
        cell.paint("c", "metal1", low - PAD / 2, y - TRACK_WIDTH / 2, high + PAD / 2, y + TRACK_WIDTH / 2)
    for index, net in enumerate(barred):
        low, high = spans[net]
        joint = low - 0.8 if index % 2 == 0 else high + 0.8
        for row in ("n", "p"):
            xs = [p[0] for p in cell.pins if p[2] == net and p[3] == row] + [joint]
            y = ends[net][row]
            cell.paint("c", "metal4", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        cell.paint("c", "metal4", joint - 0.15, ends[net]["n"] - 0.15, joint + 0.15, ends[net]["p"] + 0.15)
    offsets = {"n": 0.0, "c": 0.0, "p": height}
    for px, py, net, row, has_via in cell.pins:
        y_pin = py + offsets[row]
        y = ends[net][row]
        if has_via:
            cell.via1("c", px, y_pin)
        if net in barred:
            # one rectangle over both pads and the jog between them leaves no notch in metal2
            cell.bar_via("c", px, y)
            cell.paint("c", "metal2", px - 0.14, min(y, y_pin) - 0.185, px + 0.14, max(y, y_pin) + 0.185)
            continue
        cell.via1("c", px, y)
        cell.paint("c", "metal2", px - STUB_WIDTH / 2, min(y, y_pin), px + STUB_WIDTH / 2, max(y, y_pin))
    top = height + cell.top["p"] + 1.0
    cell.riser_top = top
    for net, px in port_x.items():
        y = track_y[net]
        cell.via1("c", px, y)
        cell.paint("c", "metal2", px - 0.15, y, px + 0.15, top)
        if net in labelled:
            cell.ops.append(("c", ("label", net, px - 0.15, top - 0.3, px + 0.15, top, "metal2")))
    # one well under the whole P row
    cell.paint("p", "nwell", -0.5, ROW_GAP - 0.3, well_end, cell.top["p"] + 0.3)
    return offsets


def write_leaf(name, spice, workdir):
    for old in os.listdir(workdir):
        if old.startswith(f"{name}.") or old.startswith(f"{name}_dev"):
            os.remove(os.path.join(workdir, old))
    # Where an N-row stub would meet a P-row stub of another net, the later device moves right
    # and the cell is placed again.
    push = {}
    for attempt in range(400):
        cell, ports, _, well_end, order = place_leaf(name, spice, workdir, push)
        offsets = route_leaf(cell, ports, well_end)
        clashes = stub_clashes(cell, cell.ends)
        if not clashes:
            break
        a, b = clashes[0]
        later = max((e for e in (a, b) if e), key=order.index)
        push[later] = push.get(later, 0.0) + 0.6
    else:
        sys.exit(f"{name}: stubs still clash after {attempt + 1} placements")
    script = [f"load {name} -force", "snap internal", cell.emit(offsets),
              "select top cell", f"save {name}", f"gds write {name}.gds"]
    magic_drc(name, script, workdir)
    layout = kdb.Layout()
    layout.read(os.path.join(workdir, f"{name}.gds"))
    box = layout.top_cell().dbbox()
    return {"ports": ports, "x": cell.port_x, "top": cell.riser_top,
            "box": (box.left, box.bottom, box.right, box.top)}


def magic_drc(name, script, workdir):
    script = script + ["drc check", "drc catchup", "puts \"DRCCOUNT [drc listall count total]\"",
                       "puts \"DRCWHY [drc listall why]\""]
    output = run_magic("\n".join(script), workdir, name)
    count = re.search(r"DRCCOUNT (.*)", output)
    print(f"{name}: magic drc {count.group(1) if count else '?'}")
    why = re.search(r"DRCWHY (.*)", output)
    if why and why.group(1).strip():
        print(why.group(1)[:3000])


# QUADCORE
# Left to right; the I unit and its converters are the mirror image of the Q side about the divider.
FLOORPLAN = [("xpi", True), ("xci", True), ("xcf", True), ("xdiv", False),
             ("xcd", False), ("xcq", False), ("xpq", False)]
CELL_GAP = 6.0
BUS_PITCH = 1.0
BUS_WIDTH = 0.4
TAPS = ("CLK_I", "CLK_Q")       # detector taps, on one shared track at equal distances from the centre


def write_top(name, spice, leaves, workdir):
    for old in (f"{name}.mag", f"{name}.gds"):
        if os.path.exists(os.path.join(workdir, old)):
            os.remove(os.path.join(workdir, old))
    ports, elements = read_subckt(spice, name)
    instances = {}
    for words in elements:
        if words[0][0] in "Xx":
            instances[words[0]] = (words[-1], words[1:-1])
    if sorted(instances) != sorted(n for n, _ in FLOORPLAN):
        sys.exit(f"{name}: the floorplan does not list the instances {sorted(instances)}")
    cell = Cell(name)
    risers = []                   # (x, y_bottom, net)
    cursor = 0.0
    centre = None
    for instance, mirror in FLOORPLAN:
        leaf, nets = instances[instance]
        info = leaves[leaf]
        x0, _, x1, _ = info["box"]
        origin = cursor + x1 if mirror else cursor - x0
        place = f"getcell {leaf} h child 0 0" if mirror else f"getcell {leaf} child 0 0"
        cell.ops.append(("c", ("tcl", f"box {um(origin)} 0um {um(origin)} 0um\n{place}\n"
                                      f"identify {instance}")))
        for port, net in zip(info["ports"], nets):
            x = origin - info["x"][port] if mirror else origin + info["x"][port]
            risers.append((x, info["top"], net))
        if instance == "xdiv":
            centre = cursor + (x1 - x0) / 2
        cursor += x1 - x0 + CELL_GAP

    # buses in metal3 above the cells, one net each; the taps share the lowest track
    base = max(leaves[leaf]["top"] for leaf, _ in instances.values()) + 2.0
    spans = {}
    for x, _, net in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    tap_x = {TAPS[0]: centre - 3.0, TAPS[1]: centre + 3.0}
    for net, x in tap_x.items():
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))
    track_y = {net: base for net in TAPS}
    ends = []
    for net in sorted((n for n in spans if n not in TAPS), key=lambda n: spans[n][0]):
        low, high = spans[net]
        for index, end in enumerate(ends):
            if end + 2.0 < low:
                ends[index] = high
                track_y[net] = base + (index + 1) * BUS_PITCH
                break
        else:
            ends.append(high)
            track_y[net] = base + len(ends) * BUS_PITCH
    for net, (low, high) in spans.items():
        y = track_y[net]
        high = max(high, low + 1.0)
        cell.paint("c", "metal3", low - 0.2, y - BUS_WIDTH / 2, high + 0.2, y + BUS_WIDTH / 2)
    for x, bottom, net in risers:
        y = track_y[net]
        cell.paint("c", "metal2", x - 0.15, bottom - 0.3, x + 0.15, y)
        cell.via2("c", x, y)
    for net in ports:
        if net not in spans:
            sys.exit(f"{name}: port {net} reaches no cell")
        x = tap_x.get(net, spans[net][0])
        y = track_y[net]
        cell.ops.append(("c", ("label", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "metal3")))
    script = [f"load {name} -force", "snap internal", cell.emit({"c": 0.0}),
              "select top cell", f"save {name}", f"gds write {name}.gds"]
    magic_drc(name, script, workdir)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    leaves = {}
    for name in args.cells:
        spice = os.path.join(ROOT, "build", "spice", f"{name}.spice")
        if name == "quadcore":
            write_top(name, spice, leaves, OUT)
        else:
            leaves[name] = write_leaf(name, spice, OUT)


if __name__ == "__main__":
    main()
