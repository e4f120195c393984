#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rivclamp_core.py  drawn reference and trimmed sampler
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ============================================================================
# Rules
# ============================================================================

SD       = 0.29     # contacted source or drain strip
CUT      = 0.17     # licon and mcon
PITCH    = 0.36     # contact pitch along a strip
ENDCAP   = 0.13
BAR_LOW  = 0.22     # gate bar above the diffusion, clear of the strip contacts
BAR      = 0.33
IMPLANT  = 0.125
HVI      = 0.185
LVTN     = 0.18
WIRE     = 0.26     # met1 and met2 wires, 0.055 around a 0.15 via
VIA      = 0.15
PAD      = 0.32

KINDS = {
    # kind: (implant, threshold marker, thick oxide)
    "nlvt": ("nsdm", "lvtn", False),
    "nhv":  ("nsdm", None, True),
    "phv":  ("psdm", None, True),
    "p18":  ("psdm", None, False),
}


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2, t=None):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if t is not None:
            shape = t * shape
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))

    def merge(self):
        for layer in self.index.values():
            merged = db.Region(self.top.shapes(layer))
            merged.merge()
            self.top.shapes(layer).clear()
            self.top.shapes(layer).insert(merged)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.merge()
        self.layout.write(path)


# ============================================================================
# Transistors
# ============================================================================

def contacts(length, pitch=PITCH, margin=0.06):
    """Centres of a row of cuts along a strip of this length."""
    count = max(1, int((length - 2 * margin - CUT) / pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    return [start + index * pitch for index in range(count)]


def strip_contacts(canvas, x, y1, y2, t, sd=SD):
    """licon, li, mcon and met1 down a strip of width sd from y1 to y2; returns the met1 box."""
    centres = contacts(y2 - y1)
    low, high = y1 + centres[0] - CUT / 2, y1 + centres[-1] + CUT / 2
    inset = (sd - CUT) / 2
    for centre in centres:
        cy = y1 + centre
        canvas.box("licon", x + inset, cy - CUT / 2, x + inset + CUT, cy + CUT / 2, t)
        canvas.box("mcon", x + inset, cy - CUT / 2, x + inset + CUT, cy + CUT / 2, t)
    canvas.box("li", x + inset, low - 0.08, x + inset + CUT, high + 0.08, t)
    return canvas.box("met1", x + 0.015, low - 0.06, x + sd - 0.015, high + 0.06, t)


def fet(canvas, t, kind, w, gates, strips, below=(), sd=SD):
    """One diffusion of width w along y with gates (l, net) and strips (net or None).

    Consecutive gates on one net share a poly bar with contacts, above the
    diffusion, or below it for the runs whose index is in below. Returns
    {"strips": [met1 box or None], "bars": [(net, met1 box)], "box": diff box}.
    """
    implant, marker, thick = KINDS[kind]
    xs, x = [], 0.0
    for length, _ in gates:
        xs.append(x)
        x += sd + length
    total = x + sd

    canvas.box("diff", 0, 0, total, w, t)
    canvas.box(implant, -IMPLANT, -IMPLANT, total + IMPLANT, w + IMPLANT, t)
    if thick:
        canvas.box("hvi", -HVI, -HVI, total + HVI, w + HVI, t)

    runs = []
    for index, (length, net) in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(index)
        else:
            runs.append((net, [index]))

    bars = []
    for number, (net, members) in enumerate(runs):
        low = number in below
        sign = -1 if low else 1
        base = 0 if low else w
        near, far = base + sign * BAR_LOW, base + sign * (BAR_LOW + BAR)
        x1 = xs[members[0]] + sd
        x2 = xs[members[-1]] + sd + gates[members[-1]][0]
        for index in members:
            gx = xs[index] + sd
            canvas.box("poly", gx, -ENDCAP if not low else w + ENDCAP, gx + gates[index][0], far, t)
        canvas.box("poly", x1, near, x2, far, t)
        cuts = []
        for index in members:
            gx, length = xs[index] + sd, gates[index][0]
            for centre in contacts(length, pitch=0.5, margin=0.08)[:3]:
                cuts.append(gx + centre)
        cy = (near + far) / 2
        for cx in cuts:
            canvas.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2, t)
            canvas.box("mcon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2, t)
        canvas.box("npc", cuts[0] - CUT / 2 - 0.1, cy - CUT / 2 - 0.1, cuts[-1] + CUT / 2 + 0.1, cy + CUT / 2 + 0.1, t)
        canvas.box("li", min(x1, cuts[0] - CUT / 2), near, max(x2, cuts[-1] + CUT / 2), far, t)
        pad = canvas.box("met1", min(x1, cuts[0] - 0.115), cy - 0.145, max(x2, cuts[-1] + 0.115), cy + 0.145, t)
        bars.append((net, pad))

    pins = []
    for index, net in enumerate(strips):
        sx = xs[index] if index < len(gates) else total - sd
        pins.append(strip_contacts(canvas, sx, 0, w, t, sd) if net is not None else None)
    if marker:
        canvas.box(marker, -LVTN, -LVTN, total + LVTN, w + LVTN, t)
    return {"strips": pins, "bars": bars, "box": t * db.DBox(0, 0, total, w) if t else db.DBox(0, 0, total, w),
            "length": total}


def fet_length(gates, sd=SD):
    return sum(length for length, _ in gates) + sd * (len(gates) + 1)


# ============================================================================
# Taps
# ============================================================================

def tap(canvas, kind, x1, y1, x2, y2, thick=False):
    """A contacted tap; kind "p" (p+ in p-well) or "n" (n+ in n-well). Returns the met1 box."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if thick:
        canvas.box("hvi", x1 - HVI, y1 - HVI, x2 + HVI, y2 + HVI)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    width = (y2 - y1) if horizontal else (x2 - x1)
    centres = contacts(length, margin=0.12)
    across = width / 2
    for centre in centres:
        if horizontal:
            cx, cy = x1 + centre, y1 + across
        else:
            cx, cy = x1 + across, y1 + centre
        canvas.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        canvas.box("mcon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    first, last = centres[0] - CUT / 2, centres[-1] + CUT / 2
    if horizontal:
        canvas.box("li", x1 + first - 0.08, y1 + across - CUT / 2, x1 + last + 0.08, y1 + across + CUT / 2)
        return canvas.box("met1", x1 + first - 0.06, y1 + across - 0.13, x1 + last + 0.06, y1 + across + 0.13)
    canvas.box("li", x1 + across - CUT / 2, y1 + first - 0.08, x1 + across + CUT / 2, y1 + last + 0.08)
    return canvas.box("met1", x1 + across - 0.13, y1 + first - 0.06, x1 + across + 0.13, y1 + last + 0.06)


# ============================================================================
# Wires
# ============================================================================

def wire(canvas, layer, x1, y1, x2, y2, width=WIRE):
    """A straight wire between two centre points."""
    half = width / 2
    if abs(y1 - y2) < 1e-6:
        return canvas.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    return canvas.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def via1(canvas, x, y):
    canvas.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    canvas.box("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    canvas.box("met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    canvas.box("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def at(x, y, rotation=0, mirror=False):
    return db.DTrans(rotation, mirror, db.DVector(x, y))


# ============================================================================
# Routing: met2 tracks, met1 drops and lines, met3 lines
# ============================================================================

class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.trunks = {}
        self.lines = {}

    def drop(self, net, x, y, box=None):
        """via1 at (x, y) on a met2 track of net; box is a met1 pin reached by a met1 drop."""
        if box is not None:
            bx, by = centre(box)
            if not (box.bottom <= y <= box.top):
                wire(self.canvas, "met1", x, min(max(y, box.bottom + 0.13), box.top - 0.13), x, y)
        via1(self.canvas, x, y)
        self.extend(net, y, x)

    def extend(self, net, y, x):
        key = (net, round(y, 3))
        low, high = self.tracks.get(key, (x, x))
        self.tracks[key] = (min(low, x), max(high, x))

    def vertical(self, net, x, y):
        """via1 from a met2 track at y onto the met1 corridor line of net at x."""
        self.drop(net, x, y)
        low, high = self.lines.get((net, x), (y, y))
        self.lines[(net, x)] = (min(low, y), max(high, y))

    def trunk(self, net, x):
        self.trunks[net] = [x, None, None]

    def to_trunk(self, net, y):
        x = self.trunks[net][0]
        self.extend(net, y, x)
        via2(self.canvas, x, y)
        low, high = self.trunks[net][1:]
        self.trunks[net][1] = y if low is None else min(low, y)
        self.trunks[net][2] = y if high is None else max(high, y)

    def finish(self):
        for (net, y), (low, high) in self.tracks.items():
            if high > low:
                wire(self.canvas, "met2", low, y, high, y)
        for (net, x), (low, high) in self.lines.items():
            if high > low:
                wire(self.canvas, "met1", x, low, x, high)
        for net, (x, low, high) in self.trunks.items():
            if low is not None:
                wire(self.canvas, "met3", x, low - 0.2, x, high + 0.2, width=0.4)


# ============================================================================
# Reference: 5 V PMOS mirror array
# ============================================================================

UNIT_W, UNIT_L = 2.0, 15.0

# Each column holds two units that share the VREC source in the middle,
# listed as (top drain, bottom drain); the masters sit in the middle.
MIRROR_COLUMNS = [
    ("sense", "starve"), ("diode", "gate"), ("VREF", "VREF"), ("tail", "VREF"),
    ("tail", "tail"), ("VBP", "VBP"),
    ("VBP", "VBP"), ("tail", "tail"),
    ("tail", "VREF"), ("VREF", "VREF"), ("bias", "gate"), ("kick", None),
]

# start-up injectors, W = 0.42 um and L = 20 um, gates on kick
INJECTORS = ["diode", "bias", "hold"]


def mirror_array(canvas, router, x0, y0):
    """Columns of the 5 V units, dummies at both ends and n-tap columns.

    Odd columns are mirrored, so that each pair of columns shares one gate bar
    and the other neighbours face each other with their poly end caps.
    """
    columns = [("dummy", "dummy")] + MIRROR_COLUMNS + [("dummy", "dummy")]
    height = 2 * UNIT_L + 3 * SD
    middle = y0 + UNIT_L + SD + SD / 2
    facing = ENDCAP + 0.21 + ENDCAP
    shared = BAR_LOW + BAR + BAR_LOW
    taps, xs = [x0], [x0 + 0.29 + 0.3 + BAR_LOW + BAR]
    for index in range(1, len(columns)):
        if index == len(columns) // 2:
            taps.append(xs[-1] + UNIT_W + ENDCAP + 0.3)
            xs.append(taps[-1] + 0.29 + 0.3 + ENDCAP)
        else:
            xs.append(xs[-1] + UNIT_W + (facing if index % 2 else shared))
    taps.append(xs[-1] + UNIT_W + BAR_LOW + BAR + 0.3)
    injector_x = [taps[-1] + 0.29 + 0.3 + 0.55 + index * 1.31 for index in range(len(INJECTORS))]
    right = injector_x[-1] + 0.42 + ENDCAP

    for tx in taps:
        tap(canvas, "n", tx, y0, tx + 0.29, y0 + height, thick=True)
        router.drop("VREC", tx + 0.145, middle)

    top_tracks, bottom_tracks = {"VBP": []}, {}
    for index, (cx, (top, bottom)) in enumerate(zip(xs, columns)):
        mirrored = index % 2 == 1
        bar_x = cx + UNIT_W + 0.385 if mirrored else cx - 0.385

        def place(y):
            return at(cx, y, rotation=1, mirror=True) if mirrored else at(cx + UNIT_W, y, rotation=1)

        if top == "dummy":
            fet(canvas, place(y0), "phv", UNIT_W, [(UNIT_L, "VREC")] * 2, ["VREC"] * 3)
            if mirrored:
                canvas.box("met1", cx + 0.135, y0 + 0.03, cx + UNIT_W + 0.53, y0 + height - 0.03)
            else:
                canvas.box("met1", cx - 0.53, y0 + 0.03, cx + UNIT_W - 0.135, y0 + height - 0.03)
            router.drop("VREC", cx + 1.0, middle)
            continue
        if bottom is None:
            part = fet(canvas, place(y0 + UNIT_L + SD), "phv", UNIT_W, [(UNIT_L, "VBP")], ["VREC", top])
            strips = [None] + part["strips"]
        else:
            part = fet(canvas, place(y0), "phv", UNIT_W, [(UNIT_L, "VBP")] * 2, [bottom, "VREC", top])
            strips = part["strips"]
        router.drop("VREC", cx + 1.0, middle)
        bottom_tracks.setdefault("VBP", []).append((bar_x, part["bars"][0][1]))
        if top == "VBP":
            top_tracks["VBP"].append((bar_x, None))
        top_tracks.setdefault(top, []).append((cx + 1.0, strips[2]))
        if bottom is not None:
            bottom_tracks.setdefault(bottom, []).append((cx + 1.0, strips[0]))
    for index in range(1, len(columns), 2):
        if index != len(columns) // 2:
            canvas.box("psdm", xs[index - 1] + UNIT_W, y0 - IMPLANT, xs[index], y0 + height + IMPLANT)
    top_tracks["VREC"] = [(taps[-1] + 0.145, None)]
    short = 20.0 + 2 * SD
    for cx, drain in zip(injector_x, INJECTORS):
        part = fet(canvas, at(cx + 0.42, y0 + height - short, rotation=1), "phv", 0.42, [(20.0, "kick")],
                   ["VREC", drain])
        router.drop("VREC", cx + 0.21, middle, part["strips"][0])
        top_tracks.setdefault(drain, []).append((cx + 0.21, part["strips"][1]))
        top_tracks.setdefault("kick", []).append((cx - 0.385, None))
    return taps, xs, right, height, top_tracks, bottom_tracks


def place_tracks(router, groups, y_first, step):
    """One met2 track per net, from y_first in steps; returns {net: y}."""
    levels = {}
    for index, (net, pins) in enumerate(groups.items()):
        y = y_first + index * step
        levels[net] = y
        for x, box in pins:
            router.drop(net, x, y, box)
    return levels


# ============================================================================
# Reference: differential PTAT pair and load mirrors on the substrate
# ============================================================================

def finger_tracks(router, part, levels):
    """Vias from each contacted strip to its net's track, and a drop from each bar."""
    for box, net in zip(part["strips"], part["nets"]):
        if box is not None and net in levels:
            router.drop(net, (box.left + box.right) / 2, levels[net])
    for (net, bar), gx in zip(part["bars"], part["bar_x"]):
        if net in levels:
            router.drop(net, gx, levels[net], bar)


def row(canvas, x, y, kind, w, gates, strips, below=(), sd=SD):
    part = fet(canvas, at(x, y), kind, w, gates, strips, below, sd)
    part["nets"] = strips
    part["bar_x"] = []
    position = x
    runs = []
    for index, (length, net) in enumerate(gates):
        gx = position + sd
        position = gx + length
        if runs and runs[-1][0] == net:
            runs[-1][1].append(gx + length / 2)
        else:
            runs.append((net, [gx + length / 2]))
    part["bar_x"] = [centres[len(centres) // 2] for _, centres in runs]
    return part


def differential_pair(canvas, router, x0, y0):
    """41 fingers of W = 8 um in their tail n-well, input finger in the middle."""
    out = [(1.0, "ptat")] * 20
    left = row(canvas, x0, y0, "phv", 8.0, [(1.0, "tail")] + out + [(1.0, "half")],
               ["tail", "tail"] + ["ptat", "tail"] * 10 + ["mirror"])
    x1 = x0 + left["length"] + 0.65
    right = row(canvas, x1, y0, "phv", 8.0, out + [(1.0, "tail")],
                ["tail"] + ["ptat", "tail"] * 10 + ["tail"])
    levels = {"tail": y0 + 1.0, "ptat": y0 + 2.0, "mirror": y0 + 3.0, "half": y0 + 4.0}
    for part in (left, right):
        finger_tracks(router, part, levels)
    x2 = x1 + right["length"]
    well_tap = tap(canvas, "n", x0, y0 - 0.69, x2, y0 - 0.4, thick=True)
    for box, net in zip(left["strips"] + right["strips"], left["nets"] + right["nets"]):
        if net == "tail":
            cx = (box.left + box.right) / 2
            wire(canvas, "met1", cx, box.bottom + 0.13, cx, well_tap.top - 0.13)
    nwell = (x0 - 0.33, y0 - 0.69 - 0.33, x2 + 0.33, y0 + 8.33)
    canvas.box("nwell", *nwell)
    canvas.box("hvi", *nwell)
    return x2, levels


def halving_copies(canvas, router, x0, y0, vss_tap):
    """Sixteen W = 3 um copies of the halving unit and the load mirror."""
    copies = row(canvas, x0, y0, "nlvt", 3.0, [(2.0, "half")] * 16,
                 ["VSS", "sink", "VSS", "ptat"] * 4 + ["VSS"])
    x1 = x0 + copies["length"] + 0.8
    load = row(canvas, x1, y0, "nlvt", 4.0, [(4.0, "mirror")] * 2, ["mirror", "VSS", "ptat"])
    x2 = x1 + load["length"] + 0.8
    ready_copy = row(canvas, x2, y0, "nlvt", 4.5, [(2.0, "half")], ["sense_low", "VSS"])
    levels = {"sink": y0 + 0.75, "ptat": y0 + 1.2, "diode": y0 + 1.65, "mirror": y0 + 2.1,
              "half": y0 + 2.55, "sense_low": y0 + 3.0}
    for part in (copies, load, ready_copy):
        finger_tracks(router, part, levels)
        for box, net in zip(part["strips"], part["nets"]):
            if net == "VSS":
                cx = (box.left + box.right) / 2
                wire(canvas, "met1", cx, box.bottom + 0.13, cx, vss_tap.top - 0.13)
    x3 = x2 + ready_copy["length"] + 1.2
    diode = row(canvas, x3, y0 + 1.14, "p18", 1.0, [(0.5, "diode")], ["diode", "diode"])
    left, right = diode["strips"]
    canvas.box("met1", left.left, left.top - 0.2, right.right, diode["bars"][0][1].top)
    router.drop("diode", (left.left + left.right) / 2, levels["diode"])
    tap_x = x3 + diode["length"] + 0.4
    well_tap = tap(canvas, "n", tap_x, y0 + 1.14, tap_x + 0.29, y0 + 2.14)
    wire(canvas, "met1", tap_x + 0.145, well_tap.bottom + 0.13, tap_x + 0.145, vss_tap.top - 0.13)
    canvas.box("nwell", x3 - 0.18, y0 + 0.96, tap_x + 0.29 + 0.18, y0 + 2.32)
    return x3, levels


# ============================================================================
# Reference: self-cascode and halving pair in isolated p-wells
# ============================================================================

def self_cascode(canvas, router, x0, y0, corridor):
    """Top fingers in a C-shaped p-well at VREF around the bottom stacks at ptat.

    Returns the p-well openings. The nets leave on met2 to the corridor on the left.
    """
    width = 26.2
    top = [(2.0, "gate")] * 11
    top_strips = ["VREF", "gate"] * 6
    rows = {}
    tap_low = tap(canvas, "p", x0 + 0.36, y0 + 0.3, x0 + width - 0.36, y0 + 0.59, thick=True)
    rows["low"] = row(canvas, x0 + 0.36, y0 + 0.96, "nhv", 2.0, top, top_strips)
    ring_low, ring_high = y0 + 3.76, y0 + 9.1
    stack = [(2.0, "gate")] * 8
    stack_strips = ["ptat", None, None, None, "VREF", None, None, None, "ptat"]
    stack_x = x0 + (width - fet_length(stack)) / 2
    tap_inner = tap(canvas, "p", stack_x, y0 + 4.8, stack_x + fet_length(stack), y0 + 5.09, thick=True)
    rows["stack"] = row(canvas, stack_x, y0 + 5.46, "nhv", 2.0, stack, stack_strips)
    rows["high"] = row(canvas, x0 + 0.36, y0 + 9.5, "nhv", 2.0, top, top_strips)
    tap_high = tap(canvas, "p", x0 + 0.36, y0 + 12.25, x0 + width - 0.36, y0 + 12.54, thick=True)

    for name in ("low", "high", "stack"):
        base = rows[name]["box"].bottom
        levels = {"VREF": base + 0.5, "ptat": base + 0.5, "gate": base + 1.5}
        if name == "stack":
            levels["VREF"] = base + 1.0
        finger_tracks(router, rows[name], levels)
        for net, y in levels.items():
            if net in rows[name]["nets"] or any(n == net for n, _ in rows[name]["bars"]):
                router.vertical(net, corridor[net], y)
    for box, net in ((tap_low, "VREF"), (tap_high, "VREF"), (tap_inner, "ptat")):
        y = (box.bottom + box.top) / 2
        router.drop(net, box.left + 0.3, y)
        router.vertical(net, corridor[net], y)

    inner = (stack_x - 0.4, y0 + 4.6, stack_x + fet_length(stack) + 0.4, y0 + 8.26)
    outer = db.DPolygon(db.DBox(x0, y0, x0 + width, y0 + 12.67))
    cut = db.DBox(x0 - 1, ring_low, inner[2] + 0.84, ring_high)
    c_shape = db.Region(outer.to_itype(0.001)) - db.Region(cut.to_itype(0.001))
    return [c_shape, db.Region(db.DBox(*inner).to_itype(0.001))], x0 + width


def halving_pair(canvas, router, x0, y0):
    """XNH1 and XNH2 side by side, each alone in its p-well, drawn alike."""
    openings = []
    pins = {}
    for index, (drain, source) in enumerate((("diode", "half"), ("half", "VSS"))):
        x = x0 + index * (3.3 + 1.0)
        well_tap = tap(canvas, "p", x + 0.36, y0 + 0.13, x + 2.94, y0 + 0.42)
        part = row(canvas, x + 0.36, y0 + 0.69, "nlvt", 3.0, [(2.0, drain)], [drain, source])
        bx = (well_tap.left + well_tap.right) / 2
        cx = (part["strips"][1].left + part["strips"][1].right) / 2
        wire(canvas, "met1", cx, part["strips"][1].bottom + 0.13, cx, well_tap.top - 0.13)
        levels = {"diode": y0 + 0.95, "half": y0 + 1.96, "VSS": y0 + 2.96}
        finger_tracks(router, part, levels)
        openings.append(db.Region(db.DBox(x, y0, x + 3.3, y0 + 4.54).to_itype(0.001)))
    return openings, levels, x0 + 2 * 3.3 + 1.0


# ============================================================================
# Reference: start-up and ready logic
# ============================================================================

# Rows from the top, each a list of (kind, W, gates, strips). Bars sit above
# each row and drop to a channel above it; strips drop to a channel below.
STARTUP_ROWS = [
    [("phv", 1.0, [(1.0, "sense"), (1.0, "kick"), (1.0, "sense_n")],
      ["starve", "sense_n", "VREC", "READY"])],
    [("nhv", 4.0, [(1.0, "bias"), (1.0, "bias")], ["VBP", "sink", "VBP"]),
     ("nhv", 4.0, [(1.0, "bias")], ["sense", "sense_low"])],
    [("nhv", 1.0, [(4.0, "bias")], ["bias", "bias_low"]),
     ("nhv", 1.0, [(1.0, "sense_n")], ["READY", "VSS"])],
    [("nhv", 1.0, [(1.0, "hold"), (1.0, "hold")], ["sense", "VSS", "hold"]),
     ("nhv", 0.42, [(4.0, "VSS")], ["kick", "VSS"])],
    [("nhv", 0.42, [(4.0, "sense")], ["sense_n", "VSS"]),
     ("nlvt", 1.0, [(4.0, "bias_low")], ["bias_low", "VSS"])],
]
STARTUP_NETS = ["VREC", "sense", "kick", "sense_n", "starve", "READY", "bias", "VBP", "sink",
                "sense_low", "bias_low", "hold", "VSS"]
TRACK = 0.5


def startup(canvas, router, x0, x1, y_top):
    """Rows of the start-up and ready devices under their met3 lines.

    Returns the bottom, the VSS p-well opening and the low-voltage part of it.
    """
    lines = {net: x1 - 0.35 - 0.7 * index for index, net in enumerate(STARTUP_NETS)}
    for net, x in lines.items():
        router.trunk(net, x)
    y = y_top
    well_top = well_bottom = None
    low_voltage = []
    for number, devices in enumerate(STARTUP_ROWS):
        nmos = devices[0][0] != "phv"
        if nmos and well_top is None:
            well_top = y
            y -= 0.35
            vss = tap(canvas, "p", x0, y - 0.29, x1, y, thick=True)
            via1(canvas, lines["VSS"], y - 0.145)
            router.to_trunk("VSS", y - 0.145)
            y -= 0.29 + 0.2
        gate_nets = []
        for _, _, gates, _ in devices:
            for _, net in gates:
                if net not in gate_nets:
                    gate_nets.append(net)
        strip_nets = []
        for _, _, _, strips in devices:
            for net in strips:
                if net is not None and net not in strip_nets:
                    strip_nets.append(net)
        gate_levels = {net: y - 0.3 - TRACK * index for index, net in enumerate(gate_nets)}
        y -= 0.3 + TRACK * len(gate_nets)
        height = max(w for _, w, _, _ in devices)
        base = y - BAR_LOW - BAR - 0.1 - height
        x = x0
        for kind, w, gates, strips in devices:
            if kind == "nlvt":
                x += 0.4
                low_voltage.append(db.DBox(x - 0.35, base - 0.45, x + fet_length(gates) + 0.35, base + w + 0.8))
            part = row(canvas, x, base, kind, w, gates, strips)
            for (net, bar), gx in zip(part["bars"], part["bar_x"]):
                router.drop(net, gx, gate_levels[net], bar)
            strip_levels = {net: base - ENDCAP - 0.4 - TRACK * index for index, net in enumerate(strip_nets)}
            for box, net in zip(part["strips"], strips):
                if box is not None:
                    router.drop(net, (box.left + box.right) / 2, strip_levels[net], box)
            x += fet_length(gates) + 1.0
        for net, level in gate_levels.items():
            router.to_trunk(net, level)
        for net in strip_nets:
            router.to_trunk(net, base - ENDCAP - 0.4 - TRACK * strip_nets.index(net))
        y = base - ENDCAP - 0.4 - TRACK * len(strip_nets) + 0.1
    vss = tap(canvas, "p", x0, y - 0.29, x1, y, thick=True)
    via1(canvas, lines["VSS"], y - 0.145)
    router.to_trunk("VSS", y - 0.145)
    well_bottom = y - 0.29 - 0.13
    opening = db.Region(db.DBox(x0 - 0.5, well_bottom, x1 + 0.5, well_top).to_itype(0.001))
    low = db.Region()
    for box in low_voltage:
        low += db.Region(box.to_itype(0.001))
    return well_bottom, opening, low, lines


# ============================================================================
# Sampler
# ============================================================================

# Every finger is W = 5 um, L = 0.5 um on 0.28 um strips. The lower units,
# from VSS up, are groups of (fingers, trim bits): no bit is the fixed part,
# one bit a source switch, two bits a series pair with the first bit on the
# finger side. The upper units, from VSAMP up, are alike.
FINGER_W      = 5.0
FINGER_L      = 0.5
FINGER_SD     = 0.28
LOWER_UNITS   = [
    [(15, (3,)), (6, ()), (8, (1,)), (21, (1, 3))],
    [(9, (0, 2)), (4, ()), (2, (0,)), (18, (2,))],
    [(15, (3,)), (2, ())],
]
UPPER_UNITS   = 5
UPPER_FINGERS = 17
DUMMY_FINGERS = 2
SWITCH_W      = 1.0
SWITCH_L      = 0.5
CELL_GAP      = 0.9              # n-well between two p-wells
ROW_GAP       = 1.0              # n-well between rows of cells, with the fold track
DIVIDER_HIGH  = 21.0             # XCT, VREC over VSAMP, square side
DIVIDER_LOW   = 28.3             # XCB, VSS over VSAMP

CELL_HEIGHT = 0.69 + FINGER_W + BAR_LOW + BAR + 0.1
CELL_LEFT = 0.84                 # tap riser before the first finger


def finger_row(groups, top, nodes):
    """Gates and strips of a row of fingers; odd groups must come first or last."""
    first = groups[0][0]
    source = first % 2 == 1
    strips, gates = [], []
    for number, (count, bits) in enumerate(groups):
        node = nodes[number]
        for index in range(count):
            strips.append(node if source else top)
            gates.append((FINGER_L, top))
            source = not source
    strips.append(nodes[-1] if source else top)
    return gates, strips


def chains(groups, bottom, nodes):
    """Switch diffusions: [(gates, strips)] for each switched group."""
    result = []
    for number, (count, bits) in enumerate(groups):
        if len(bits) == 1:
            result.append(([(SWITCH_L, f"TRIM{bits[0]}")], [nodes[number], bottom]))
        elif len(bits) == 2:
            result.append(([(SWITCH_L, f"TRIM{bits[0]}"), (SWITCH_L, f"TRIM{bits[1]}")],
                           [nodes[number], None, bottom]))
    return result


def cell_width(groups):
    count = sum(count for count, _ in groups)
    width = CELL_LEFT + fet_length([(FINGER_L, None)] * count, FINGER_SD) + 0.34
    switched = chains(groups, None, [None] * len(groups))
    if switched:
        width += 0.9 + sum(fet_length(gates) + 0.65 for gates, _ in switched) - 0.65
    return width


def sampler_cell(canvas, router, x, y, bottom, top, groups, risers):
    """One unit in its own p-well: tap along the bottom, fingers, then its switches.

    Returns the opening, its low-voltage part, the right edge and the level of
    the top net, which the next cell takes on its tap.
    """
    base = y + 0.69
    nodes = [bottom if not bits else f"{top}_{number}" for number, (_, bits) in enumerate(groups)]
    levels = {top: base + 1.3, bottom: base + 2.0}
    for number, node in enumerate(nodes):
        levels.setdefault(node, base + 2.7 + 0.5 * number)

    gates, strips = finger_row(groups, top, nodes + [nodes[-1]])
    length = fet_length(gates, FINGER_SD)
    well_tap = tap(canvas, "p", x + 0.34, y + 0.13, x + CELL_LEFT + length, y + 0.42)
    canvas.box("met1", x + 0.21, well_tap.bottom, well_tap.left + 0.2, well_tap.top)
    router.drop(bottom, x + 0.34, levels[bottom], well_tap)
    part = row(canvas, x + CELL_LEFT, base, "nlvt", FINGER_W, gates, strips, sd=FINGER_SD)
    bar = part["bars"][0][1]
    canvas.box("met1", part["strips"][0].left, bar.bottom, part["strips"][-1].right, bar.top)
    for box, net in zip(part["strips"], strips):
        cx = (box.left + box.right) / 2
        if net == top:
            canvas.box("met1", box.left, box.top - 0.1, box.right, bar.top)
        if net == bottom:
            wire(canvas, "met1", cx, box.bottom + 0.13, cx, well_tap.top - 0.13)
        router.drop(net, cx, levels[net])
    right = x + CELL_LEFT + length

    switched = chains(groups, bottom, nodes)
    low = db.Region(db.DBox(x, y, right + (0.4 if chains(groups, bottom, nodes) else 0.34),
                            y + CELL_HEIGHT).to_itype(0.001))
    if switched:
        sx = right + 0.9
        for gates, strips in switched:
            chain = row(canvas, sx, base + 1.0, "nhv", SWITCH_W, gates, strips,
                        below=tuple(range(len(gates))))
            for box, net in zip(chain["strips"], strips):
                if net is not None:
                    router.drop(net, (box.left + box.right) / 2, levels[net], box)
            for (net, pad), gx in zip(chain["bars"], chain["bar_x"]):
                cy = (pad.bottom + pad.top) / 2
                via1(canvas, gx, cy)
                via2(canvas, gx, cy)
                risers.append((net, gx, cy))
            sx += chain["length"] + 0.65
        right = sx - 0.65
    width = right + 0.34 - x
    opening = db.Region(db.DBox(x, y, x + width, y + CELL_HEIGHT).to_itype(0.001))
    return opening, low, x + width, levels[top]


def sampler_cells():
    cells = [("VSS", "VSS", [(DUMMY_FINGERS, ())])]
    nets = ["VSS"] + [f"tap{index}" for index in range(1, len(LOWER_UNITS))] + ["VSAMP"]
    for index, groups in enumerate(LOWER_UNITS):
        cells.append((nets[index], nets[index + 1], groups))
    nets = ["VSAMP"] + [f"tap{index}" for index in range(len(LOWER_UNITS) + 1, len(LOWER_UNITS) + UPPER_UNITS)]
    nets.append("VREC")
    for index in range(UPPER_UNITS):
        cells.append((nets[index], nets[index + 1], [(UPPER_FINGERS, ())]))
    cells.append(("VREC", "VREC", [(DUMMY_FINGERS, ())]))
    return cells


def sampler_rows(x0, x_limit):
    rows, x = 1, x0
    for _, _, groups in sampler_cells():
        if x + cell_width(groups) > x_limit:
            rows, x = rows + 1, x0
        x += cell_width(groups) + CELL_GAP
    return rows


def sampler(canvas, router, x0, y_top, x_limit):
    """Dummy, the lower units, the upper units and a dummy, in rows from the top down.

    A row that is full folds to the next through a met2 track in the n-well
    between the rows. Returns the openings, their low-voltage parts, the
    bottom edge, the trim risers and {net: (x, y)} of places on VSAMP and VREC.
    """
    cells = sampler_cells()
    openings, low_voltage, risers, places = [], [], [], {}
    x, y, previous = x0, y_top - CELL_HEIGHT, None
    for bottom, top, groups in cells:
        fold = x + cell_width(groups) > x_limit
        if fold:
            gap_y = y - ROW_GAP / 2
            link_x = x - CELL_GAP / 2
            router.drop(bottom, link_x, previous[1])
            router.drop(bottom, link_x, gap_y)
            router.lines[(bottom, link_x)] = (gap_y, previous[1])
            x, y = x0, y - ROW_GAP - CELL_HEIGHT
            router.drop(bottom, x0 + 0.34, gap_y)
            router.lines[(bottom, x0 + 0.34)] = (y + 0.275, gap_y)
        elif previous is not None:
            router.drop(bottom, x + 0.34, previous[1])
        opening, low, right, top_y = sampler_cell(canvas, router, x, y, bottom, top, groups, risers)
        openings.append(opening)
        low_voltage.append(low)
        if top in ("VSAMP", "VREC") and top != bottom:
            places[top] = (x + CELL_LEFT + 4 * (FINGER_L + FINGER_SD) + FINGER_SD / 2, top_y)
        previous = (top, top_y)
        x = right + CELL_GAP
    return openings, low_voltage, y, risers, places


# ============================================================================
# MIM capacitors
# ============================================================================

def mim(canvas, x, y, size):
    """capm of size x size on a met3 plate drawn by the caller, top plate contacts in met4."""
    canvas.box("capm", x, y, x + size, y + size)
    count = max(1, int((size - 0.6) / 1.0))
    pitch = (size - 0.6) / count
    for i in range(count):
        for j in range(count):
            cx, cy = x + 0.3 + pitch * (i + 0.5), y + 0.3 + pitch * (j + 0.5)
            canvas.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return canvas.box("met4", x + 0.05, y + 0.05, x + size - 0.05, y + size - 0.05)


def met3_pad(canvas, x, y):
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# ============================================================================
# Core
# ============================================================================

# met1 lines down the left edge, one per net that crosses between bands
CORRIDOR = ["ptat", "VREF", "gate", "tail", "half", "diode", "sink", "sense_low", "starve", "VSS"]


def build(path, cell="rivclamp_core"):
    canvas = Canvas(cell)
    router = Router(canvas)
    corridor = {net: 0.2 + 0.45 * index for index, net in enumerate(CORRIDOR)}
    x0 = corridor[CORRIDOR[-1]] + 0.5

    # substrate band
    pair_right, pair_levels = differential_pair(canvas, router, x0, 1.19)
    vss_tap = tap(canvas, "p", x0, 10.0, pair_right, 10.29)
    copies_right, copies_levels = halving_copies(canvas, router, x0, 10.56, vss_tap)
    for levels in (pair_levels, copies_levels):
        for net, y in levels.items():
            if net in corridor:
                router.vertical(net, corridor[net], y)
    router.vertical("mirror", pair_right + 0.5, pair_levels["mirror"])
    router.vertical("mirror", pair_right + 0.5, copies_levels["mirror"])
    router.drop("VSS", x0 + 0.3, 10.145)
    router.vertical("VSS", corridor["VSS"], 10.145)

    # deep n-well band, 4.5 um above the diode's n-well
    dnw = [x0, 17.4, None, None]
    y_band = 18.43
    openings, sc_right = self_cascode(canvas, router, x0 + 1.2, y_band, corridor)
    halving_openings, halving_levels, halving_right = halving_pair(canvas, router, sc_right + 1.5, y_band)
    openings += halving_openings
    for net, y in halving_levels.items():
        router.vertical(net, corridor[net], y)

    # mirror array
    y_array = y_band + 12.67 + 1.2
    taps, xs, right, height, top_tracks, bottom_tracks = mirror_array(canvas, router, x0, y_array)
    top_levels = place_tracks(router, top_tracks, y_array + height - 1.0, -0.5)
    bottom_levels = place_tracks(router, bottom_tracks, y_array + 1.0, 0.5)
    for levels in (top_levels, bottom_levels):
        for net, y in levels.items():
            if net in corridor:
                router.vertical(net, corridor[net], y)

    # start-up below the array's upper tracks, joined to them and to the corridor
    crossing = min(top_levels.values()) - 0.5
    for net in ("starve", "sink", "sense_low", "VSS"):
        top_levels[net] = crossing
        router.vertical(net, corridor[net], crossing)
        crossing -= 0.5
    startup_left = right + 0.8
    startup_right = startup_left + 11.0
    bottom, startup_opening, startup_low, lines = startup(canvas, router, startup_left, startup_right,
                                                          crossing - 0.1)
    openings.append(startup_opening)
    for net, y in top_levels.items():
        if net in lines:
            router.to_trunk(net, y)
    vrec_y = y_array + UNIT_L + SD + SD / 2

    # VREF hold, READY delay and kick capacitors on one VSS plate over the array
    plate = (x0 + 0.4, y_array - 0.2, x0 + 0.4 + 0.28 + 31.0 + 0.84 + 10.0, y_array - 0.2 + 31.28)
    canvas.box("met3", *plate)
    vref_top = mim(canvas, plate[0] + 0.14, plate[1] + 0.14, 31.0)
    kick_top = mim(canvas, plate[2] - 10.14, plate[3] - 10.14, 10.0)
    sense_top = mim(canvas, plate[2] - 10.14, plate[3] - 10.14 - 0.84 - 5.0, 5.0)
    y = plate[1] + 20.0
    canvas.box("met4", corridor["VREF"] - 0.25, y - 0.25, vref_top.left + 1.0, y + 0.25)
    via3(canvas, corridor["VREF"], y)
    met3_pad(canvas, corridor["VREF"], y)
    via2(canvas, corridor["VREF"], y)
    router.vertical("VREF", corridor["VREF"], y)
    for top, net in ((kick_top, "kick"), (sense_top, "sense")):
        y = (top.bottom + top.top) / 2
        x = lines[net]
        canvas.box("met4", top.right - 1.0, y - 0.19, x + 0.19, y + 0.19)
        via3(canvas, x, y)
    y = plate[1] + 5.0
    canvas.box("met3", corridor["VSS"] - 0.25, y - 0.25, plate[0] + 0.5, y + 0.25)
    via2(canvas, corridor["VSS"], y)
    router.vertical("VSS", corridor["VSS"], y)

    dnw[2] = startup_right + 1.6
    dnw[3] = y_array + height + 0.1

    dnw_region = db.Region(db.DBox(*dnw).to_itype(0.001))
    low_voltage_extra = []
    if cell == "rivclamp_core":
        # sampler rows above the array, in a deep n-well that also spans the corridor
        band = (x0, x0 + 1.03, dnw[2] - 1.03)
        rows = sampler_rows(band[1], band[2])
        y_top = dnw[3] + 0.9 + rows * CELL_HEIGHT + (rows - 1) * ROW_GAP
        cells, cells_low, y_bottom, risers, places = sampler(canvas, router, band[1], y_top, band[2])
        openings += cells
        low_voltage_extra = cells_low
        dnw_region += db.Region(db.DBox(band[0], dnw[3] - 0.1, dnw[2], y_top + 1.03).to_itype(0.001))
        vss_y = y_top - CELL_HEIGHT + 0.69 + 2.0
        router.vertical("VSS", corridor["VSS"], vss_y)

        # trim lines: met3 risers to met4 lines over the top row, labelled as ports
        bus = {}
        for index, bit in enumerate(sorted({net for net, _, _ in risers})):
            bus[bit] = y_top - 0.8 - 0.8 * index
        placed = []
        for net, x, y in sorted(risers, key=lambda riser: -riser[2]):
            near = [px for pnet, px in placed if pnet == net and abs(px - x) < 0.8]
            if near:
                wire(canvas, "met3", x, y, near[0], y, width=0.4)
                x = near[0]
            placed.append((net, x))
            wire(canvas, "met3", x, y, x, bus[net], width=0.3)
            via3(canvas, x, bus[net])
        for net, y in bus.items():
            xs_bus = [x for bit, x, _ in risers if bit == net]
            wire(canvas, "met4", min(xs_bus), y, max(xs_bus), y, width=0.4)
            canvas.label("met4", net, min(xs_bus), y)

        # divider: both bottom plates on VSAMP, one met3 plate under both
        plate = (-1.85, 0.0, -0.9 + DIVIDER_LOW + DIVIDER_HIGH + 0.84 + 0.14, DIVIDER_LOW + 0.28)
        canvas.box("met3", *plate)
        vss_top = mim(canvas, -0.9, plate[1] + 0.14, DIVIDER_LOW)
        vrec_top = mim(canvas, -0.9 + DIVIDER_LOW + 0.84, plate[1] + 0.14, DIVIDER_HIGH)

        # VSAMP up the left edge from the plate's margin to the sampler rows
        strap = -1.5
        sx, sy = places["VSAMP"]
        via3(canvas, strap, plate[1] + 2.0)
        canvas.box("met4", strap - 0.2, plate[1] + 1.8, strap + 0.2, sy + 0.2)
        canvas.box("met4", strap - 0.2, sy - 0.2, sx + 0.2, sy + 0.2)
        via3(canvas, sx, sy)
        met3_pad(canvas, sx, sy)
        via2(canvas, sx, sy)
        canvas.label("met4", "VSAMP", strap, sy)

        # VREC from the upper plate and from the rows onto the start-up's VREC line
        x = lines["VREC"]
        y = 10.0
        canvas.box("met4", vrec_top.right - 1.0, y - 0.2, x + 0.2, y + 0.2)
        canvas.box("met4", x - 0.2, y - 0.2, x + 0.2, router.trunks["VREC"][1] + 0.2)
        via3(canvas, x, router.trunks["VREC"][1])
        vx, vy = places["VREC"]
        canvas.box("met4", x - 0.2, router.trunks["VREC"][2] - 0.2, x + 0.2, vy + 0.2)
        canvas.box("met4", min(vx, x) - 0.2, vy - 0.2, max(vx, x) + 0.2, vy + 0.2)
        via3(canvas, x, router.trunks["VREC"][2])
        via3(canvas, vx, vy)
        met3_pad(canvas, vx, vy)
        via2(canvas, vx, vy)

        # VSS from the lower top plate, up past the plate onto the corridor
        y = plate[3] + 1.62
        x = corridor["VSS"]
        canvas.box("met4", x - 0.19, vss_top.top - 1.0, x + 0.19, y + 0.19)
        via3(canvas, x, y)
        met3_pad(canvas, x, y)
        via2(canvas, x, y)
        router.vertical("VSS", x, y)
    canvas.top.shapes(canvas.index["dnwell"]).insert(dnw_region)
    well = dnw_region.sized(400)
    holes = db.Region()
    for opening in openings:
        holes += opening
    canvas.top.shapes(canvas.index["nwell"]).insert(well - holes)
    low_voltage = db.Region()
    for opening in halving_openings:
        low_voltage += opening
    low_voltage += startup_low
    for opening in low_voltage_extra:
        low_voltage += opening
    canvas.top.shapes(canvas.index["hvi"]).insert(well - low_voltage)

    # ports
    canvas.label("met2", "VREC", x0 + 2.0, vrec_y)
    canvas.label("met1", "VREF", corridor["VREF"], y_band + 1.46)
    canvas.label("met2", "VBP", xs[6] - 0.385, bottom_levels["VBP"])
    canvas.label("met3", "READY", lines["READY"], router.trunks["READY"][1])
    canvas.label("met1", "VSS", x0 + 1.0, 10.145)

    router.finish()
    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rivclamp_core.gds", *sys.argv[2:3])
