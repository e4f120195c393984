#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rivclamp_core.py  drawn reference and trimmed sampler
# ----------------------------------------------------------------------------

import itertools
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
TAP_EDGE = 0.18     # thin p-tap to the n-well and hvi edge of its p-well (hvi spacing 0.175)
TAP_ROW  = TAP_EDGE + 0.29 + 0.27   # diffusion above that edge, past the tap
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


NOTCH = {"met1": 0.14, "met2": 0.14, "met3": 0.3}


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
        for name, layer in self.index.items():
            merged = db.Region(self.top.shapes(layer))
            merged.merge()
            if name in NOTCH:
                # pads of one net a little apart on a track leave notches: fill them
                for pair in merged.notch_check(int(NOTCH[name] * 1000)).each():
                    merged.insert(pair.bbox())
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


def fet(canvas, t, kind, w, gates, strips, below=(), sd=SD, narrow=False):
    """One diffusion of width w along y with gates (l, net) and strips (net or None).

    Consecutive gates on one net share a poly bar with contacts, above the
    diffusion, or below it for the runs whose index is in below. A narrow bar
    has one contact a gate and a met1 pad only over the contacts, so that
    strips can leave on the bar side. Returns {"strips": [met1 box or None],
    "bars": [(net, met1 box)], "box": diff box}.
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
            if narrow:
                cuts.append(gx + length / 2)
                continue
            for centre in contacts(length, pitch=0.5, margin=0.08)[:3]:
                cuts.append(gx + centre)
        cy = (near + far) / 2
        for cx in cuts:
            canvas.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2, t)
            canvas.box("mcon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2, t)
        canvas.box("npc", cuts[0] - CUT / 2 - 0.1, cy - CUT / 2 - 0.1, cuts[-1] + CUT / 2 + 0.1, cy + CUT / 2 + 0.1, t)
        canvas.box("li", min(x1, cuts[0] - CUT / 2), near, max(x2, cuts[-1] + CUT / 2), far, t)
        if narrow:
            pad = canvas.box("met1", cuts[0] - 0.145, cy - 0.145, cuts[-1] + 0.145, cy + 0.145, t)
        else:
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

# ============================================================================
# Routing: met2 tracks and vertical lines
# ============================================================================

class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.lines = {}

    def extend(self, net, y, x):
        key = (net, round(y, 3))
        low, high = self.tracks.get(key, (x, x))
        self.tracks[key] = (min(low, x), max(high, x))

    def drop(self, net, x, y, box=None):
        """via1 at (x, y) on the met2 track of net; box is a met1 pin reached by a met1 stub."""
        if box is not None and not (box.bottom + 0.13 <= y <= box.top - 0.13):
            wire(self.canvas, "met1", x, min(max(y, box.bottom + 0.13), box.top - 0.13), x, y)
        via1(self.canvas, x, y)
        self.extend(net, y, x)

    def line(self, layer, net, x, y):
        key = (layer, net, round(x, 3))
        low, high = self.lines.get(key, (y, y))
        self.lines[key] = (min(low, y), max(high, y))

    def tie(self, layer, net, x, y):
        """A vertical line of net on layer at x, joined to its met2 track at y."""
        if layer == "met1":
            via1(self.canvas, x, y)
        elif layer == "met3":
            via2(self.canvas, x, y)
        self.extend(net, y, x)
        self.line(layer, net, x, y)

    def finish(self):
        for (net, y), (low, high) in self.tracks.items():
            if high > low:
                wire(self.canvas, "met2", low, y, high, y)
        for (layer, net, x), (low, high) in self.lines.items():
            if high > low:
                wire(self.canvas, layer, x, low, x, high, width=0.3 if layer == "met3" else WIRE)


def row(canvas, x, y, kind, w, gates, strips, below=(), sd=SD):
    part = fet(canvas, at(x, y), kind, w, gates, strips, below, sd)
    part["nets"] = strips
    position = x
    runs = []
    for length, net in gates:
        gx = position + sd
        position = gx + length
        if runs and runs[-1][0] == net:
            runs[-1][1].append(gx + length / 2)
        else:
            runs.append((net, [gx + length / 2]))
    part["bar_x"] = [centres[len(centres) // 2] for _, centres in runs]
    return part


def finger_tracks(router, part, levels):
    """Vias from each contacted strip to its net's track, and a drop from each bar."""
    for box, net in zip(part["strips"], part["nets"]):
        if box is not None and net in levels:
            router.drop(net, (box.left + box.right) / 2, levels[net])
    for (net, bar), gx in zip(part["bars"], part["bar_x"]):
        if net in levels:
            router.drop(net, gx, levels[net], bar)


def strip_x(box):
    return (box.left + box.right) / 2


# ============================================================================
# Substrate band: differential pair, halving copies, load mirror, diode
# ============================================================================

def differential_pair(canvas, router, x0, y0):
    """41 fingers of W = 8 um in their tail n-well, input finger in the middle.

    Returns the input gate bar, the right edge and the top of the well.
    """
    out = [(1.0, "ptat")] * 20
    left = row(canvas, x0, y0, "phv", 8.0, [(1.0, "tail")] + out + [(1.0, "half")],
               ["tail", "tail"] + ["ptat", "tail"] * 10 + ["mirror"])
    x1 = x0 + left["length"] + 0.65
    right = row(canvas, x1, y0, "phv", 8.0, out + [(1.0, "tail")],
                ["tail"] + ["ptat", "tail"] * 10 + ["tail"])
    levels = {"tail": y0 + 1.0, "ptat": y0 + 2.0, "mirror": y0 + 4.0}
    for part in (left, right):
        finger_tracks(router, part, levels)
    x2 = x1 + right["length"]
    well_tap = tap(canvas, "n", x0, y0 - 0.69, x2, y0 - 0.4, thick=True)
    for box, net in zip(left["strips"] + right["strips"], left["nets"] + right["nets"]):
        if net == "tail":
            cx = strip_x(box)
            wire(canvas, "met1", cx, box.bottom + 0.13, cx, well_tap.top - 0.13)
    nwell = (x0 - 0.33, y0 - 1.02, x2 + 0.33, y0 + 8.33)
    canvas.box("nwell", *nwell)
    canvas.box("hvi", *nwell)
    return {"input": left["bars"][-1][1], "levels": levels, "right": nwell[2], "top": nwell[3]}


def reference_diode(canvas, router, x, y):
    """The pfet_01v8 diode in its own n-well at VSS, n-tap on the left."""
    well_tap = tap(canvas, "n", x, y, x + 0.29, y + 1.0)
    diode = row(canvas, x + 0.29 + 0.27, y, "p18", 1.0, [(0.5, "diode")], ["diode", "diode"])
    left, right = diode["strips"]
    plate = canvas.box("met1", left.left, left.top - 0.2, right.right, diode["bars"][0][1].top)
    well = canvas.box("nwell", x - 0.18, y - 0.18, right.right + 0.015 + 0.18, y + 1.18)
    return {"tap": well_tap, "plate": plate, "well": well}


def substrate_row(canvas, router, x0, y0, copies_x, xnhl_gap=0.3):
    """Load mirror, sixteen W = 3 um halving copies and XNHL, all on the substrate.

    Returns the VSS strips and the levels of the row's tracks.
    """
    load = row(canvas, x0, y0, "nlvt", 4.0, [(4.0, "mirror")] * 2, ["mirror", "VSS", "ptat"])
    copies = row(canvas, copies_x, y0, "nlvt", 3.0, [(2.0, "half")] * 16,
                 ["VSS", "sink", "VSS", "ptat"] * 4 + ["VSS"])
    xnhl_x = copies_x + copies["length"] + xnhl_gap
    xnhl = row(canvas, xnhl_x, y0 + 1.5, "nlvt", 1.5, [(2.0, "half")], ["VSS", "headroom_low"])
    levels = {"mirror": y0 + 0.5, "ptat": y0 + 1.0, "half": y0 + 1.5, "headroom_low": y0 + 2.0, "sink": y0 + 2.5}
    vss = []
    for part in (load, copies, xnhl):
        finger_tracks(router, part, levels)
        vss += [box for box, net in zip(part["strips"], part["nets"]) if net == "VSS"]
    canvas.box("nsdm", copies["box"].right, y0 + 1.5 - IMPLANT, xnhl["box"].left, y0 + 3.0 + IMPLANT)
    canvas.box("met1", copies["bars"][0][1].right - 0.2, xnhl["bars"][0][1].bottom,
               xnhl["bars"][0][1].left + 0.2, xnhl["bars"][0][1].top)
    return {"vss": vss, "levels": levels, "load": load, "copies": copies, "xnhl": xnhl,
            "right": xnhl_x + xnhl["length"]}


# ============================================================================
# Isolated p-wells: self-cascode and halving pair
# ============================================================================

SC_WIDTH, SC_HEIGHT = 26.2, 12.67


def self_cascode(canvas, router, x0, y0, vref_x, gate_x, plate_x):
    """Top fingers in a C-shaped p-well at VREF around the bottom stacks at ptat.

    VREF and gate of every row meet met1 lines at vref_x and gate_x; ptat goes
    up to the plate of XCVP. Returns the p-well openings.
    """
    width = SC_WIDTH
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
        nets = set(rows[name]["nets"]) | {net for net, _ in rows[name]["bars"]}
        for net, y in levels.items():
            if net not in nets:
                continue
            if net == "ptat":
                router.tie("met3", net, plate_x, y)
            else:
                router.tie("met1", net, vref_x if net == "VREF" else gate_x, y)
    for box, net in ((tap_low, "VREF"), (tap_high, "VREF"), (tap_inner, "ptat")):
        y = (box.bottom + box.top) / 2
        router.drop(net, box.left + 0.3, y)
        if net == "ptat":
            router.tie("met3", net, plate_x, y)
        else:
            router.tie("met1", net, vref_x, y)

    inner = (stack_x - 0.4, y0 + 4.6, stack_x + fet_length(stack) + 0.4, y0 + 8.26)
    outer = db.DPolygon(db.DBox(x0, y0, x0 + width, y0 + SC_HEIGHT))
    cut = db.DBox(x0 - 1, ring_low, inner[2] + 0.84, ring_high)
    c_shape = db.Region(outer.to_itype(0.001)) - db.Region(cut.to_itype(0.001))
    return [c_shape, db.Region(db.DBox(*inner).to_itype(0.001))]


HALVING_LEVELS = {"half": TAP_ROW + 0.26, "diode": TAP_ROW + 1.27, "VSS": TAP_ROW + 2.27}
HALVING_HEIGHT = TAP_ROW + 3.0 + 0.34


def halving_pair(canvas, router, x0, y0):
    """XNH1 and XNH2 side by side, each alone in its p-well, drawn alike."""
    openings = []
    levels = {net: y0 + offset for net, offset in HALVING_LEVELS.items()}
    for index, (drain, source) in enumerate((("diode", "half"), ("half", "VSS"))):
        x = x0 + index * (3.3 + 1.0)
        well_tap = tap(canvas, "p", x + 0.36, y0 + TAP_EDGE, x + 2.94, y0 + TAP_EDGE + 0.29)
        part = row(canvas, x + 0.36, y0 + TAP_ROW, "nlvt", 3.0, [(2.0, drain)], [drain, source])
        cx = strip_x(part["strips"][1])
        wire(canvas, "met1", cx, part["strips"][1].bottom + 0.13, cx, well_tap.top - 0.13)
        finger_tracks(router, part, levels)
        openings.append(db.Region(db.DBox(x, y0, x + 3.3, y0 + HALVING_HEIGHT).to_itype(0.001)))
    return openings, levels


def bias_block(canvas, router, x0, y0, x1):
    """XNBH and XNBL under a VSS tap row and XNC over it, in one p-well at VSS.

    XNC is four fingers of W = 2 um. Returns the p-well opening, its
    low-voltage part, the pins and the levels of XNC's tracks.
    """
    base = y0 + WELL_EDGE
    xnbh = row(canvas, x0, base, "nhv", 1.0, [(4.0, "bias")], ["bias", "bias_low"], below=(0,))
    xnbl_x = x0 + xnbh["length"] + 0.6
    xnbl = row(canvas, xnbl_x, base, "nlvt", 1.0, [(4.0, "bias_low")], ["bias_low", "VSS"], below=(0,))
    canvas.box("nsdm", x0 + xnbh["length"], base - IMPLANT, xnbl_x, base + 1.0 + IMPLANT)
    for part in (xnbh, xnbl):
        box, pad = part["strips"][0], part["bars"][0][1]
        canvas.box("met1", box.left, pad.bottom, box.right, box.bottom + 0.1)
        canvas.box("met1", box.left, pad.bottom, pad.left + 0.3, pad.top)
    bridge = (xnbh["strips"][1], xnbl["strips"][0])
    canvas.box("met1", bridge[0].left, bridge[0].bottom, bridge[1].right, bridge[0].top)
    y_tap = base + 1.0 + 0.39
    well_tap = tap(canvas, "p", x0, y_tap, x1, y_tap + 0.29, thick=True)
    vss = xnbl["strips"][1]
    wire(canvas, "met1", strip_x(vss), vss.top - 0.13, strip_x(vss), well_tap.bottom + 0.13)
    top_base = y_tap + 0.29 + 0.39
    xnc_x = x0 + 1.1
    xnc = row(canvas, xnc_x, top_base, "nhv", 2.0, [(1.0, "bias")] * 4, ["sink", "VBP"] * 2 + ["sink"])
    levels = {"VBP": top_base + 0.5, "sink": top_base + 1.5}
    finger_tracks(router, xnc, levels)
    top = top_base + 2.0 + WELL_EDGE
    low = db.Region(db.DBox(xnbl_x - 0.35, y0, xnbl_x + xnbl["length"] + 0.35, y_tap).to_itype(0.001))
    opening = db.Region(db.DBox(x0 - WELL_EDGE, y0, x1 + 0.13, top).to_itype(0.001))
    return {"opening": opening, "low": low, "top": top, "levels": levels, "tap": well_tap,
            "xnbh": xnbh["strips"][0], "xnc_bar": xnc["bars"][0][1]}


# ============================================================================
# Mirror array and long PMOS
# ============================================================================

UNIT_W, UNIT_L = 2.0, 15.0

# Each column holds two units that share the VREC source in the middle,
# listed as (top drain, bottom drain). The masters sit in the middle column
# and its neighbours' tops.
MIRROR_COLUMNS = [
    ("VREF", "gate"), ("VREF", "tail"), ("VREF", "tail"), ("VBP", "tail"),
    ("VBP", "VBP"),
    ("VBP", "tail"), ("VREF", "tail"), ("VREF", "tail"), ("VREF", "gate"),
    ("headroom_feed", "diode"), ("starve", "bias"),
]
BOTTOM_ORDER = ["VBP", "bias", "gate", "tail", "diode"]
# lower tracks of the array band, shared with the long PMOS, the start-up
# capacitors and the logic; bias, VBP and gate leave downwards on the left
BAND = BOTTOM_ORDER + ["timer_feed", "timer", "kick"]
TOP_ORDER = ["VBP", "VREF", "headroom_feed", "starve"]
ARRAY_HEIGHT = 2 * UNIT_L + 3 * SD


def mirror_array(canvas, router, x0, y0, bottom_levels):
    """Columns of the 5 V units between dummy columns, n-tap columns at both ends and in the middle.

    Real columns alternate in orientation so that pairs share one gate bar;
    the dummies turn their bars outwards. Returns the levels of the top and
    bottom tracks, the middle (VREC) level and the right edge.
    """
    columns = [("dummy", "dummy")] + MIRROR_COLUMNS + [("dummy", "dummy")]
    mirrored = [index % 2 == 1 for index in range(len(columns))]
    mirrored[-1] = True
    middle = y0 + UNIT_L + SD + SD / 2
    side = BAR_LOW + BAR
    split = len(columns) // 2 + 1
    taps = [x0]
    xs = [x0 + 0.29 + 0.3 + side]
    for index in range(1, len(columns)):
        bar_before, bar_after = mirrored[index - 1], not mirrored[index]
        if index == split:
            taps.append(xs[-1] + UNIT_W + ENDCAP + 0.3)
            xs.append(taps[-1] + 0.29 + 0.3 + ENDCAP)
            continue
        if bar_before and bar_after:
            gap = BAR_LOW + BAR + BAR_LOW
        elif not bar_before and not bar_after:
            gap = ENDCAP + 0.21 + ENDCAP
        else:
            gap = side + 0.21 + ENDCAP
        xs.append(xs[-1] + UNIT_W + gap)
    taps.append(xs[-1] + UNIT_W + side + 0.3)
    for tx in taps:
        tap(canvas, "n", tx, y0, tx + 0.29, y0 + ARRAY_HEIGHT, thick=True)
        router.drop("VREC", tx + 0.145, middle)

    top_tracks = {net: [] for net in TOP_ORDER}
    bottom_tracks = {net: [] for net in BOTTOM_ORDER}
    for index, (cx, (top, bottom)) in enumerate(zip(xs, columns)):
        flip = mirrored[index]
        bar_x = cx + UNIT_W + 0.385 if flip else cx - 0.385
        place = at(cx, y0, rotation=1, mirror=True) if flip else at(cx + UNIT_W, y0, rotation=1)
        if top == "dummy":
            fet(canvas, place, "phv", UNIT_W, [(UNIT_L, "VREC")] * 2, ["VREC"] * 3)
            if flip:
                canvas.box("met1", cx + 0.135, y0 + 0.03, cx + UNIT_W + 0.53, y0 + ARRAY_HEIGHT - 0.03)
            else:
                canvas.box("met1", cx - 0.53, y0 + 0.03, cx + UNIT_W - 0.135, y0 + ARRAY_HEIGHT - 0.03)
            router.drop("VREC", cx + 1.0, middle)
            continue
        part = fet(canvas, place, "phv", UNIT_W, [(UNIT_L, "VBP")] * 2, [bottom, "VREC", top])
        strips = part["strips"]
        router.drop("VREC", cx + 1.0, middle)
        bottom_tracks["VBP"].append((bar_x, part["bars"][0][1]))
        if top == "VBP":
            top_tracks["VBP"].append((bar_x, None))
        top_tracks[top].append((cx + 1.0, strips[2]))
        bottom_tracks[bottom].append((cx + 1.0, strips[0]))
    for index in range(1, len(columns)):
        if not mirrored[index - 1] and mirrored[index] and index != split:
            canvas.box("psdm", xs[index - 1] + UNIT_W, y0 - IMPLANT, xs[index], y0 + ARRAY_HEIGHT + IMPLANT)

    top_levels = place_tracks(router, top_tracks, y0 + ARRAY_HEIGHT - 1.0, -0.5)
    for net, pins in bottom_tracks.items():
        for x, box in pins:
            router.drop(net, x, bottom_levels[net], box)
    return top_levels, middle, taps, xs


def place_tracks(router, groups, y_first, step):
    """One met2 track per net, from y_first in steps; returns {net: y}."""
    levels = {}
    for index, (net, pins) in enumerate(groups.items()):
        y = y_first + index * step
        levels[net] = y
        for x, box in pins:
            router.drop(net, x, y, box)
    return levels


# start-up injectors and the timer's unit share and mirror, W = 0.42 um
LONG_PMOS = [(20.0, "kick", "diode"), (20.0, "kick", "bias"), (20.0, "VBP", "timer_feed"),
             (15.0, "flat_mirror", "timer")]


def long_pmos(canvas, router, x0, y0, middle, levels):
    """Columns of the W = 0.42 um PMOS, bars on the left, drains at the bottom on the band.

    Returns {gate net: [(bar x, bar pad)]} and the right edge of the last diffusion.
    """
    bars = {}
    x = x0 + BAR_LOW + BAR
    for length, gate, drain in LONG_PMOS:
        part = fet(canvas, at(x + 0.42, y0, rotation=1), "phv", 0.42, [(length, gate)], [drain, "VREC"])
        router.drop("VREC", x + 0.21, middle, part["strips"][1])
        router.drop(drain, x + 0.21, levels[drain], part["strips"][0])
        bars.setdefault(gate, []).append((x - 0.385, part["bars"][0][1]))
        x += 0.42 + BAR_LOW + BAR + 0.21 + ENDCAP
    return bars, x - 0.21 - ENDCAP - BAR_LOW - BAR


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
WELL_EDGE     = 0.34             # n-diffusion to the n-well
CELL_GAP      = 0.86             # n-well between two p-wells
ROW_GAP       = 0.86             # n-well between rows of cells
CELL_HEIGHT   = TAP_ROW + FINGER_W + WELL_EDGE
CELL_LEFT     = 0.84             # tap riser before the first finger
SWITCH_BASE   = 1.5              # switch diffusion above the finger row's bottom
DIVIDER_HIGH  = 21.0             # XCT, VSAMP over VREC, square side
DIVIDER_LOW   = 28.3             # XCB, VSAMP over VSS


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
    width = CELL_LEFT + fet_length([(FINGER_L, None)] * count, FINGER_SD) + WELL_EDGE
    switched = chains(groups, None, [None] * len(groups))
    if switched:
        width += 0.9 + sum(fet_length(gates) + 0.65 for gates, _ in switched) - 0.65
    return width


def sampler_cell(canvas, router, x, y, bottom, top, groups, tap_on_top):
    """One unit in its own p-well: a tap row along one edge, fingers, then its switches.

    The gate bar runs along the other edge and hangs over the n-well between
    rows. Returns the opening, its low-voltage part, the right edge, the
    levels, the tap and the switch gate pads [(net, x, pad)].
    """
    tap_y = y + WELL_EDGE + FINGER_W + 0.27 if tap_on_top else y + TAP_EDGE
    base = y + WELL_EDGE if tap_on_top else tap_y + 0.29 + 0.27
    nodes = [bottom if not bits else f"{top}_{number}" for number, (_, bits) in enumerate(groups)]
    levels = {top: base + 1.3, bottom: base + 2.0}
    for number, node in enumerate(nodes):
        levels.setdefault(node, base + 2.7 + 0.5 * number)

    gates, strips = finger_row(groups, top, nodes + [nodes[-1]])
    length = fet_length(gates, FINGER_SD)
    well_tap = tap(canvas, "p", x + 0.34, tap_y, x + CELL_LEFT + length, tap_y + 0.29)
    canvas.box("met1", x + 0.21, well_tap.bottom, well_tap.left + 0.2, well_tap.top)
    router.drop(bottom, x + 0.34, levels[bottom], well_tap)
    part = row(canvas, x + CELL_LEFT, base, "nlvt", FINGER_W, gates, strips,
               below=(0,) if tap_on_top else (), sd=FINGER_SD)
    bar = part["bars"][0][1]
    canvas.box("met1", part["strips"][0].left, bar.bottom, part["strips"][-1].right, bar.top)
    for box, net in zip(part["strips"], strips):
        cx = strip_x(box)
        if net == top and tap_on_top:
            canvas.box("met1", box.left, bar.bottom, box.right, box.bottom + 0.1)
        elif net == top:
            canvas.box("met1", box.left, box.top - 0.1, box.right, bar.top)
        if net == bottom and tap_on_top:
            wire(canvas, "met1", cx, box.top - 0.13, cx, well_tap.bottom + 0.13)
        elif net == bottom:
            wire(canvas, "met1", cx, box.bottom + 0.13, cx, well_tap.top - 0.13)
        router.drop(net, cx, levels[net])
    right = x + CELL_LEFT + length

    switched = chains(groups, bottom, nodes)
    low = db.Region(db.DBox(x, y, right + (0.4 if switched else WELL_EDGE), y + CELL_HEIGHT).to_itype(0.001))
    pads = []
    if switched:
        sx = right + 0.9
        for gates, strips in switched:
            chain = row(canvas, sx, base + SWITCH_BASE, "nhv", SWITCH_W, gates, strips,
                        below=tuple(range(len(gates))))
            for box, net in zip(chain["strips"], strips):
                if net is not None:
                    router.drop(net, strip_x(box), levels[net], box)
            for (net, pad), gx in zip(chain["bars"], chain["bar_x"]):
                pads.append((net, gx, pad))
            sx += chain["length"] + 0.65
        right = sx - 0.65
    right += WELL_EDGE
    opening = db.Region(db.DBox(x, y, right, y + CELL_HEIGHT).to_itype(0.001))
    return {"opening": opening, "low": low, "right": right, "levels": levels, "pads": pads,
            "tap": well_tap, "x": x, "y": y, "bottom": bottom, "top": top}


def sampler_cells():
    """(bottom, top, groups) of every cell, from VSS up, with a dummy at each end."""
    cells = []
    nets = ["VSS"] + [f"tap{index}" for index in range(1, len(LOWER_UNITS))] + ["VSAMP"]
    for index, groups in enumerate(LOWER_UNITS):
        cells.append((nets[index], nets[index + 1], groups))
    nets = ["VSAMP"] + [f"tap{index}" for index in range(len(LOWER_UNITS) + 1, len(LOWER_UNITS) + UPPER_UNITS)]
    nets.append("VREC")
    for index in range(UPPER_UNITS):
        cells.append((nets[index], nets[index + 1], [(UPPER_FINGERS, ())]))
    return [("VSS", "VSS", [(DUMMY_FINGERS, ())])] + cells + [("VREC", "VREC", [(DUMMY_FINGERS, ())])]


def place_sampler(canvas, router, x0, y_rows, r1, right_lines):
    """Three rows of cells under the divider and the two top units in the band below.

    y_rows are the bottoms of the rows from the array up; r1 is (x, y) of the
    lower unit of the band below. Returns the cells by (bottom, top) and the
    fold levels.
    """
    dummy_low, a, b, c, u1, u2, u3, u4, u5, dummy_high = sampler_cells()
    layout = [(y_rows[2], [dummy_low, a]), (y_rows[1], [b, c]), (y_rows[0], [u1, u2, u3, dummy_high])]
    placed, folds = {}, {}
    previous_row = None
    for y, cells in layout:
        x, previous, first = x0, None, None
        for bottom, top, groups in cells:
            cell = sampler_cell(canvas, router, x, y, bottom, top, groups, True)
            if previous is not None and previous["top"] == bottom:
                router.drop(bottom, cell["x"] + 0.34, previous["levels"][bottom], cell["tap"])
            placed[(bottom, top)] = cell
            first = first or cell
            previous = cell
            x = cell["right"] + CELL_GAP
        if previous_row is not None and previous_row["top"] == first["bottom"]:
            net = first["bottom"]
            gap_y = y + CELL_HEIGHT + ROW_GAP / 2
            link_x = previous_row["right"] + CELL_GAP / 2
            router.tie("met1", net, link_x, previous_row["levels"][net])
            router.tie("met1", net, link_x, gap_y)
            router.drop(net, first["x"] + 0.34, gap_y, first["tap"])
            folds[net] = gap_y
        previous_row = previous

    # the top units below: tap6 comes down the right edge, tap7 turns on met2
    x, y = r1
    lower = sampler_cell(canvas, router, x, y, *u5, False)
    upper = sampler_cell(canvas, router, x, y + CELL_HEIGHT + ROW_GAP, *u4, False)
    placed[u5[:2]], placed[u4[:2]] = lower, upper
    router.tie("met1", "tap6", right_lines["tap6"], upper["levels"]["tap6"])
    router.tie("met2", "tap7", right_lines["tap7"], upper["levels"]["tap7"])
    router.tie("met2", "tap7", right_lines["tap7"], lower["levels"]["tap7"])
    router.tie("met2", "VREC", right_lines["VREC"], lower["levels"]["VREC"])
    u3 = placed[u3[:2]]
    router.tie("met1", "tap6", right_lines["tap6"], u3["levels"]["tap6"])
    return placed, folds


def trim_lines(canvas, router, placed, link_x):
    """Switch gates onto met2 tracks in their cells; TRIM3 joins its two cells at link_x."""
    for cell in placed.values():
        levels = {}
        for net, x, pad in cell["pads"]:
            y = (pad.bottom + pad.top) / 2
            if net not in levels:
                levels[net] = y - 0.5 * (len(levels) + 1)
            router.drop(net, x, levels[net], pad)
        for net, y in levels.items():
            if net == "TRIM3":
                router.tie("met1", net, link_x, y)
            else:
                low, high = router.tracks[(net, round(y, 3))]
                canvas.label("met2", net, (low + high) / 2, y)
    y = max(y for (net, y) in router.tracks if net == "TRIM3")
    canvas.label("met2", "TRIM3", link_x - 0.3, y)


# ============================================================================
# MIM capacitors
# ============================================================================

def mim(canvas, x, y, size, height=None):
    """capm of size x height (square by default) on a met3 plate drawn by the caller, top plate contacts in met4."""
    height = height or size
    canvas.box("capm", x, y, x + size, y + height)
    columns = max(1, int((size - 0.6) / 1.0))
    rows = max(1, int((height - 0.6) / 1.0))
    pitch_x, pitch_y = (size - 0.6) / columns, (height - 0.6) / rows
    for i in range(columns):
        for j in range(rows):
            cx, cy = x + 0.3 + pitch_x * (i + 0.5), y + 0.3 + pitch_y * (j + 0.5)
            canvas.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return canvas.box("met4", x + 0.05, y + 0.05, x + size - 0.05, y + height - 0.05)


def island(canvas, x, y):
    """A top plate down to met2: via3, a met3 pad clear of every bottom plate, via2."""
    via3(canvas, x, y)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via2(canvas, x, y)




# ============================================================================
# Start-up, timer and READY logic
# ============================================================================

# From the bottom: the array's lower tracks as the first channel, then rows
# of diffusions (x offset, W, gates, strips), tap rails and channels. A row
# turns its gate bars and its other strips towards its channel and its
# sources towards its rail. Devices that share a strip share a diffusion.
# XNI1 is two fingers of W = 2 um beside XNHC, in the tallest n row, because
# a taller lower row would push the upper rows into the sampler. XNK is two
# diffusions of two fingers, because one run of VSS gates ties every strip
# under it to its bar, the inner kick strip too.
LOGIC = [
    ("channel",),
    ("row", "n", [(4.29, 0.42, [(0.8, "VSS")] * 2, ["kick", "VSS", "kick"]),
                  (7.09, 0.42, [(0.8, "VSS")] * 2, ["kick", "VSS", "kick"]),
                  (9.89, 0.42, [(1.0, "kick")], ["VSS", "kick_n"])]),
    ("rail", "p"),
    ("row", "n", [(0.0, 1.0, [(1.0, "ready_n"), (1.0, "ready_a")], ["ready_a", "VSS", "ready_b"]),
                  (3.22, 1.0, [(1.0, "ready_b")], ["READY", "VSS"])]),
    ("channel",),
    ("row", "p", [(0.0, 1.0, [(1.0, "ready_n"), (1.0, "ready_a")], ["ready_a", "VREC", "ready_b"]),
                  (3.22, 1.0, [(1.0, "ready_b"), (1.0, "kick"), (1.0, "timer")],
                   ["READY", "VREC", "ready_n", "starve"])]),
    ("rail", "n"),
    ("row", "p", [(1.29, 0.42, [(1.0, "headroom_n")], ["timer_feed", "timer"]),
                  (3.22, 0.42, [(1.0, "kick")], ["kick_n", "VREC"])]),
    ("channel",),
    ("row", "n", [(0.0, 0.42, [(1.0, "headroom"), (1.0, "headroom_n")], ["headroom_n", "VSS", "timer"]),
                  (3.22, 1.0, [(1.0, "ready_n"), (1.0, "headroom"), (1.0, "kick_n")],
                   ["flat3", "flat_enable", "VSS", "timer"])]),
    ("rail", "p"),
    ("row", "n", [(0.0, 2.0, [(1.0, "bias")], ["headroom_low", "headroom"]),
                  (1.93, 2.0, [(1.0, "bias")], ["headroom_low", "headroom"]),
                  (3.86, 2.0, [(1.0, "timer")] * 2, ["ready_n", "VSS", "ready_n"])]),
    ("channel",),
    ("row", "p", [(0.0, 2.0, [(1.0, "flat_mirror")] * 2, ["VREC", "flat_mirror", "VREC"]),
                  (3.22, 2.0, [(2.0, "VBP")], ["kick", "VREC"]),
                  (6.15, 0.42, [(1.0, "headroom")], ["headroom_n", "VREC"])]),
    ("rail", "n"),
]
FLAT_L   = 20.0
TRACK    = 0.5
RAIL_NET = {"n": "VSS", "p": "VREC"}
RAIL_GAP = {"n": 0.39, "p": 0.27}     # diffusion to the rail's tap; 0.39 keeps the HVNTM on both sides 0.7 apart


def flat_stack(canvas, x, y):
    """XNF1 to XNF3 as columns of L = 20 um in series over bridges at the ends, p-tap on the right.

    Returns the pins [(net, box)] and the right edge of the tap.
    """
    columns = [(x, True, ["flat_mirror", "flat1"]), (x + 0.42 + 0.77, False, ["flat2", "flat1"]),
               (x + 0.42 * 2 + 0.77 + 0.47, True, ["flat2", "flat3"])]
    parts = []
    for cx, bar_right, strips in columns:
        place = at(cx, y, rotation=1, mirror=True) if bar_right else at(cx + 0.42, y, rotation=1)
        parts.append(fet(canvas, place, "nhv", 0.42, [(FLAT_L, "gate")], strips, narrow=True))
    first, second, third = (part["strips"] for part in parts)
    canvas.box("nsdm", columns[1][0] + 0.42, y - IMPLANT, columns[2][0], y + FLAT_L + 2 * SD + IMPLANT)
    canvas.box("met1", first[1].left, first[1].bottom, second[1].right, first[1].top)
    canvas.box("met1", second[0].left, second[0].bottom, third[0].right, second[0].top)
    tap_x = columns[2][0] + 0.42 + BAR_LOW + BAR + 0.3
    well_tap = tap(canvas, "p", tap_x, y, tap_x + 0.29, y + FLAT_L + 2 * SD, thick=True)
    pins = {"flat_mirror": first[0], "gate": parts[0]["bars"][0][1], "flat3": third[1], "VSS": well_tap}
    return pins, tap_x + 0.29


def logic_pins(x, gates, strips):
    """Strips as (net, x) and bar runs as (net, x1, x2, via x) of one diffusion at x."""
    position, strip_pins, runs = x, [], []
    for length, net in gates:
        strip_pins.append((strips[len(strip_pins)], position + SD / 2))
        gx = position + SD
        position = gx + length
        if runs and runs[-1][0] == net:
            runs[-1][2] = gx + length
            runs[-1][4].append(gx + length / 2)
        else:
            runs.append([net, gx, gx + length, None, [gx + length / 2]])
    strip_pins.append((strips[-1], position + SD / 2))
    for run in runs:
        run[3] = run[4][len(run[4]) // 2]
    return strip_pins, [tuple(run[:4]) for run in runs]


def logic(canvas, router, starts, band, pool, outside, lines=None, extra=None, stack_tap=None):
    """Draw and route the rows of LOGIC.

    starts maps a LOGIC index to the x where its row starts. band is (y of
    the first lane, {net: y} of the array's tracks already in it). pool lists
    trunk x positions, and outside {net: [y]} the met2 ends outside the rows
    that a net's trunk must reach, for which its x comes from the front of
    the pool. Returns the top, the rows and rails by index, and the trunks.
    """
    # rows, their channels and rails, and the pins facing each channel
    rows, pins = {}, {}
    for index, item in enumerate(LOGIC):
        if item[0] == "channel":
            pins[index] = []
    for index, item in enumerate(LOGIC):
        if item[0] != "row":
            continue
        kind, devices = item[1], item[2]
        up = index + 1 < len(LOGIC) and LOGIC[index + 1][0] == "channel"
        row = {"kind": kind, "up": up, "channel": index + 1 if up else index - 1,
               "rail": index - 1 if up else index + 1, "devices": []}
        for offset, w, gates, strips in devices:
            x = starts[index] + offset
            strip_pins, runs = logic_pins(x, gates, strips)
            row["devices"].append((x, w, gates, strips, strip_pins, runs))
            for number, (net, sx) in enumerate(strip_pins):
                if net != RAIL_NET[kind] and not any(run[1] < sx < run[2] for run in runs):
                    pins[row["channel"]].append({"net": net, "x": sx, "low": sx - 0.05, "high": sx + 0.05,
                                                 "row": index, "strip": (len(row["devices"]) - 1, number)})
            for number, (net, x1, x2, vx) in enumerate(runs):
                if net != RAIL_NET[kind]:
                    pins[row["channel"]].append({"net": net, "x": vx, "low": x1 + 0.15, "high": x2 - 0.15,
                                                 "row": index, "bar": (len(row["devices"]) - 1, number)})
        rows[index] = row
    rows[None] = {"up": True}
    for index, members in (extra or {}).items():
        for net, x, box in members:
            pins[index].append({"net": net, "x": x, "low": x - 0.05, "high": x + 0.05, "row": None, "box": box})

    # trunks for nets in more than one channel or reached from outside
    first = min(pins)
    where = {}
    for index, members in pins.items():
        for pin in members:
            where.setdefault(pin["net"], set()).add(index)
    for net in band[1]:
        where.setdefault(net, set()).add(first)
    lines = lines or {}
    trunks, columns = {net: x for net, (x, _) in lines.items()}, {}
    wanted = [net for net in where if (len(where[net]) > 1 or net in outside) and net not in trunks]
    wanted.sort(key=lambda net: (net not in outside, min(where[net]), -max(where[net])))
    for net in wanted:
        low, high = min(where[net]), max(where[net])
        if net in outside:
            low, high = -1, len(LOGIC) + 1
        for x in pool[0] if net in outside else pool[1]:
            if all(high < a or b < low for a, b in columns.get(x, [])):
                trunks[net] = x
                columns.setdefault(x, []).append((low, high))
                break
        else:
            raise RuntimeError(f"no trunk for {net}")

    # lanes of each channel, nets from the lower row first; two pins that face
    # each other and nothing else are joined straight across
    lanes, links = {}, {}
    for index, members in pins.items():
        by_net = {}
        for pin in members:
            by_net.setdefault(pin["net"], []).append(pin)
        links[index], groups = [], {0: [], 1: [], 2: []}
        for net, group in by_net.items():
            sides = {rows[pin["row"]]["up"] for pin in group}
            if len(group) == 2 and len(sides) == 2 and net not in trunks and net not in band[1]:
                low = max(pin["low"] for pin in group)
                high = min(pin["high"] for pin in group)
                if high >= low:
                    links[index].append((net, (low + high) / 2, group))
                    continue
            if len(group) == 1 and net not in trunks and net not in band[1]:
                continue
            xs = [pin["x"] for pin in group] + ([trunks[net]] if net in trunks else [])
            key = 1 if sides == {True, False} else (0 if sides == {True} else 2)
            groups[key].append((min(xs) - 0.45, max(xs) + 0.45, net))
        # facing stubs of two nets in the middle group cross unless their lanes are in the right order
        both = [net for _, _, net in groups[1]]
        facing = {net: ([pin["x"] for pin in by_net[net] if rows[pin["row"]]["up"]],
                        [pin["x"] for pin in by_net[net] if not rows[pin["row"]]["up"]]) for net in both}

        def clashes(order):
            count = 0
            for i, lower in enumerate(order):
                for upper in order[i + 1:]:
                    count += sum(abs(a - b) < 0.45 for a in facing[upper][0] for b in facing[lower][1])
            return count

        best = min(itertools.permutations(both), key=clashes) if len(both) <= 7 else both
        if both and clashes(best):
            raise RuntimeError(f"crossing stubs in channel {index}: {best}")
        for link in list(links[index]):
            x = link[1]
            others = [pin for pin in members if pin["net"] != link[0] and abs(pin["x"] - x) < 0.45]
            if others:
                raise RuntimeError(f"link {link[0]} at {x:.2f} meets {[pin['net'] for pin in others]}")
        result = []
        for key in (0, 1, 2):
            if key == 1:
                result += [[net] for net in best]
                continue
            group_lanes = []
            for low, high, net in sorted(groups[key]):
                for lane in group_lanes:
                    if lane[-1][1] < low:
                        lane.append((low, high, net))
                        break
                else:
                    group_lanes.append([(low, high, net)])
            result += [[net for _, _, net in lane] for lane in group_lanes]
        lanes[index] = result

    # heights, bottom up
    levels, y_of = {}, {}
    level = dict(band[1])
    y = max(band[1].values()) + TRACK if band[1] else band[0]
    free = dict(band[2])
    for lane in lanes[first]:
        if all(net in band[1] for net in lane):
            continue
        start = min(min(pin["x"] for pin in pins[first] if pin["net"] == net) for net in lane)
        start = min([start] + [trunks[net] for net in lane if net in trunks])
        reuse = [spot for spot, end in free.items() if end + 0.6 < start]
        if reuse:
            for net in lane:
                level[net] = reuse[0]
            del free[reuse[0]]
            continue
        for net in lane:
            level[net] = y
        y += TRACK
    levels[first] = level
    y -= TRACK
    for index in range(first + 1, len(LOGIC)):
        item = LOGIC[index]
        if item[0] == "row":
            row = rows[index]
            if not row["up"]:
                y += 0.3 + 0.145 + BAR_LOW + BAR / 2
            row["y"] = y
            y += max(device[1] for device in row["devices"])
            if row["up"]:
                y += BAR_LOW + BAR
        elif item[0] == "rail":
            y += RAIL_GAP[LOGIC[index - 1][1]]
            y_of[index] = y
            y += 0.29 + (RAIL_GAP[LOGIC[index + 1][1]] if index + 1 < len(LOGIC) else 0.13)
        else:
            y += 0.3 - TRACK
            level = {}
            for lane in lanes[index]:
                y += TRACK
                for net in lane:
                    level[net] = y
            levels[index] = level
    top = y

    # devices and their pins
    del rows[None]
    boxes = {}
    for index, row in rows.items():
        kind = "nhv" if row["kind"] == "n" else "phv"
        rail_net = RAIL_NET[row["kind"]]
        for number, (x, w, gates, strips, strip_pins, runs) in enumerate(row["devices"]):
            base = row["y"] if row["up"] else row["y"]
            part = fet(canvas, at(x, base), kind, w, gates, strips,
                       below=() if row["up"] else tuple(range(len(gates))), narrow=True)
            for sub, (net, box) in enumerate(zip(strips, part["strips"])):
                boxes[(index, "strip", number, sub)] = box
            for sub, (net, pad) in enumerate(part["bars"]):
                boxes[(index, "bar", number, sub)] = pad
            row.setdefault("parts", []).append(part)
        row["left"] = row["devices"][0][0]
        row["right"] = max(x + fet_length(gates) for x, _, gates, _, _, _ in row["devices"])
        for one, two in zip(row["devices"], row["devices"][1:]):
            canvas.box("nsdm" if row["kind"] == "n" else "psdm", one[0] + fet_length(one[2]), row["y"] - IMPLANT,
                       two[0], row["y"] + min(one[1], two[1]) + IMPLANT)

    # rails, and sources onto them
    rails = {}
    for index, item in enumerate(LOGIC):
        if item[0] != "rail":
            continue
        neighbours = [rows[i] for i in (index - 1, index + 1) if i in rows]
        left = max(min(row["left"] for row in neighbours), starts.get(index + 1, 0))
        if item[1] == "p" and stack_tap is not None:
            left = stack_tap + 0.3
            canvas.box("psdm", stack_tap, y_of[index] - IMPLANT, left, y_of[index] + 0.29 + IMPLANT)
        elif item[1] == "p":
            left -= 0.2
        right = max(row["right"] for row in neighbours)
        rails[index] = tap(canvas, "p" if item[1] == "p" else "n", left, y_of[index], right, y_of[index] + 0.29,
                           thick=True)
    for index, row in rows.items():
        rail_net = RAIL_NET[row["kind"]]
        rail = rails.get(row["rail"])
        for number, (x, w, gates, strips, strip_pins, runs) in enumerate(row["devices"]):
            part = row["parts"][number]
            for sub, (net, sx) in enumerate(strip_pins):
                box = part["strips"][sub]
                covered = [run for run in runs if run[1] < sx < run[2]]
                if net == rail_net and rail is not None:
                    if row["up"]:
                        wire(canvas, "met1", sx, box.bottom + 0.13, sx, rail.top - 0.13)
                    else:
                        wire(canvas, "met1", sx, box.top - 0.13, sx, rail.bottom + 0.13)
                elif covered:
                    pad = part["bars"][runs.index(covered[0])][1]
                    canvas.box("met1", box.left, min(box.bottom, pad.bottom), box.right, max(box.top, pad.top))
            for sub, (net, pad) in enumerate(part["bars"]):
                if net == rail_net:
                    strip = min((b for n, b in zip(strips, part["strips"]) if n == rail_net),
                                key=lambda b: abs(strip_x(b) - strip_x(pad)))
                    canvas.box("met1", min(strip.left, pad.left), min(strip.bottom, pad.bottom),
                               max(strip.right, pad.right), max(strip.top, pad.top))

    # channels: drops onto lanes, trunks, straight links
    for index, members in pins.items():
        level = levels[index]
        for pin in members:
            net = pin["net"]
            if "box" in pin:
                box = pin["box"]
            else:
                key = ("strip", *pin["strip"]) if "strip" in pin else ("bar", *pin["bar"])
                box = boxes[(pin["row"], *key)]
            if net in level:
                router.drop(net, pin["x"], level[net], box)
        for net, y in level.items():
            if net in trunks:
                router.tie(lines[net][1] if net in lines else "met3", net, trunks[net], y)
        for net, x, group in links[index]:
            ends = []
            for pin in group:
                key = ("strip", *pin["strip"]) if "strip" in pin else ("bar", *pin["bar"])
                ends.append(boxes[(pin["row"], *key)])
            low = min(box.bottom for box in ends)
            high = max(box.top for box in ends)
            wire(canvas, "met1", x, low + 0.13, x, high - 0.13)
    for net, points in outside.items():
        for y in points:
            router.tie("met3", net, trunks[net], y)
    print("logic top", round(top, 2), "lanes", {i: len(l) for i, l in lanes.items()},
          "rows", {i: round(r["y"], 2) for i, r in rows.items()})
    return top, rows, rails, trunks
# ============================================================================
# Core
# ============================================================================

LEFT_LINES = {"VREF": 0.25, "tail": 0.7, "diode": 1.15, "VSS": 1.6}         # met1
LEFT_DROPS = {"gate": 1.5, "bias": 2.1, "VBP": 2.55}                         # met2
PLATE_TAB = 0.62      # bottom plate beyond its capm where via2 may land
SINK_X = 12.72


def build(path, cell="rivclamp_core"):
    canvas = Canvas(cell)
    router = Router(canvas)
    openings, low_voltage = [], []

    # substrate band: pair, tap row, diode, load mirror, copies and XNHL
    pair = differential_pair(canvas, router, 0.33, 1.02)
    width = pair["right"]
    y_tap = pair["top"] - 0.33 + 0.76
    tap(canvas, "p", 1.45, y_tap, 27.7, y_tap + 0.29)
    tap(canvas, "p", 28.55, y_tap, width - 1.8, y_tap + 0.29)
    for x in (27.55, 28.75):
        router.drop("VSS", x, y_tap + 0.145)
    canvas.box("met1", 1.375, y_tap + 0.015, 1.9, y_tap + 0.275)
    y_row = y_tap + 0.29 + 0.27
    diode = reference_diode(canvas, router, 1.36, pair["top"] + 2.0 + 0.18)
    input_x = strip_x(pair["input"])
    copies_x = input_x - SD - 1.0 - 6 * (SD + 2.0)
    band = substrate_row(canvas, router, diode["well"].right + 0.34, y_row, copies_x)
    for box in band["vss"] + [diode["tap"]]:
        cx = strip_x(box)
        wire(canvas, "met1", cx, box.bottom + 0.13, cx, y_tap + 0.145)
    wire(canvas, "met1", input_x, pair["input"].bottom + 0.13, input_x, band["copies"]["bars"][0][1].top - 0.13)
    levels = band["levels"]
    mirror_x = strip_x(band["load"]["strips"][0])
    router.tie("met2", "mirror", mirror_x, pair["levels"]["mirror"])
    router.tie("met2", "mirror", mirror_x, levels["mirror"])
    ptat_x = 25.14 + PLATE_TAB / 2 + 0.05
    router.tie("met3", "ptat", ptat_x, pair["levels"]["ptat"])
    router.tie("met3", "ptat", ptat_x, levels["ptat"])

    # deep n-well with a corner cut around the diode
    y_dnw = max(y_row + 3.0 + 0.34 + 0.4, pair["top"] + 4.5)
    cut = (0, 0, band["load"]["box"].right + 0.34 + 0.4, diode["well"].top + 4.5)
    y_r1 = y_dnw + 1.03
    x_sc = cut[2] + 1.03
    right_lines = {"tap6": width - 1.11, "tap7": width - 0.66, "headroom_low": width - 0.66,
                   "VREC": width - 0.21}

    # isolated p-wells above the substrate band: halving pair, bias block, self-cascode
    y_halving = cut[3] + 1.03
    halving_openings, halving_levels = halving_pair(canvas, router, 1.63, y_halving)
    openings += halving_openings
    low_voltage += halving_openings
    y_links = y_halving + HALVING_HEIGHT + 0.3, y_halving + HALVING_HEIGHT + 0.8
    bias = bias_block(canvas, router, 1.63 + WELL_EDGE, y_halving + HALVING_HEIGHT + CELL_GAP, SINK_X - 0.45)
    openings.append(bias["opening"])
    low_voltage.append(bias["low"])
    vref_x, gate_x = x_sc - 0.5, x_sc - 1.0
    openings += self_cascode(canvas, router, x_sc, y_r1, vref_x, gate_x, ptat_x)
    u_width = cell_width([(UPPER_FINGERS, ())])
    r1 = (width - 0.4 - 1.03 - u_width, y_r1)
    # the upper cells' gate contacts over the n-well keep 0.235 um from the array's p-diffusion
    y_array = max(y_r1 + 12.54 + 0.76, y_r1 + 2 * CELL_HEIGHT + ROW_GAP + 0.37, bias["top"] + 0.37)

    # mirror array, long PMOS and the band of shared tracks under them
    band_levels = {net: y_array + 1.0 + TRACK * index for index, net in enumerate(BAND)}
    top_levels, middle, array_taps, xs = mirror_array(canvas, router, 1.45, y_array, band_levels)
    long_x = array_taps[-1] + 0.29 + 0.15
    long_bars, long_right = long_pmos(canvas, router, long_x, y_array, middle, band_levels)
    for x, pad in long_bars["kick"]:
        router.drop("kick", x, band_levels["kick"], pad)
    for x, pad in long_bars["VBP"]:
        router.drop("VBP", x, band_levels["VBP"], pad)

    # left edge: lines and drops between the array, the isolated p-wells and the substrate band
    router.tie("met1", "VREF", LEFT_LINES["VREF"], top_levels["VREF"])
    router.tie("met1", "VREF", LEFT_LINES["VREF"], y_links[0])
    router.tie("met1", "VREF", vref_x, y_links[0])
    router.tie("met1", "tail", LEFT_LINES["tail"], band_levels["tail"])
    router.line("met1", "tail", LEFT_LINES["tail"], 5.0)
    router.tie("met1", "diode", LEFT_LINES["diode"], band_levels["diode"])
    router.tie("met1", "diode", LEFT_LINES["diode"], halving_levels["diode"])
    router.tie("met1", "diode", LEFT_LINES["diode"], diode["plate"].top - 0.2)
    router.drop("diode", strip_x(diode["plate"]), diode["plate"].top - 0.2)
    router.line("met1", "VSS", LEFT_LINES["VSS"], diode["tap"].top - 0.2)
    router.tie("met1", "VSS", LEFT_LINES["VSS"], halving_levels["VSS"])
    router.line("met1", "VSS", LEFT_LINES["VSS"], bias["tap"].top)
    canvas.box("met1", LEFT_LINES["VSS"] - 0.13, bias["tap"].bottom, bias["tap"].left + 0.3, bias["tap"].top)
    router.tie("met2", "gate", LEFT_DROPS["gate"], band_levels["gate"])
    router.tie("met2", "gate", LEFT_DROPS["gate"], y_links[1])
    router.tie("met1", "gate", gate_x, y_links[1])
    router.tie("met2", "bias", LEFT_DROPS["bias"], band_levels["bias"])
    router.drop("bias", LEFT_DROPS["bias"], (bias["xnbh"].bottom + bias["xnbh"].top) / 2)
    router.drop("bias", LEFT_DROPS["bias"], (bias["xnc_bar"].bottom + bias["xnc_bar"].top) / 2)
    canvas.box("met1", LEFT_DROPS["bias"] - 0.16, bias["xnc_bar"].bottom, bias["xnc_bar"].left + 0.3,
               bias["xnc_bar"].top)
    router.line("met2", "bias", LEFT_DROPS["bias"], (bias["xnbh"].bottom + bias["xnbh"].top) / 2)
    router.tie("met2", "VBP", LEFT_DROPS["VBP"], band_levels["VBP"])
    router.tie("met2", "VBP", LEFT_DROPS["VBP"], bias["levels"]["VBP"])
    router.tie("met1", "sink", SINK_X, levels["sink"])
    router.tie("met1", "sink", SINK_X, bias["levels"]["sink"])
    router.tie("met2", "half", 5.23, levels["half"])
    router.tie("met2", "half", 5.23, halving_levels["half"])

    # sampler
    x_cells = 1.43
    y_cells = y_array + ARRAY_HEIGHT + 0.37
    rows = [y_cells + index * (CELL_HEIGHT + ROW_GAP) for index in range(3)]
    placed, folds = place_sampler(canvas, router, x_cells, rows, r1, right_lines)
    for cell_info in placed.values():
        openings.append(cell_info["opening"])
        low_voltage.append(cell_info["low"])
    trim_lines(canvas, router, placed, max(cell_info["right"] for cell_info in placed.values()) + CELL_GAP / 2 + 0.5)
    top = rows[2] + CELL_HEIGHT + 1.03 + 0.4

    # XPHV above the long PMOS: VREF comes down a trunk onto its bar
    xphv_x = long_x + 0.16
    xphv = row(canvas, xphv_x, y_array + 20.0 + 2 * SD + 1.2, "phv", 4.0, [(0.5, "VREF")],
               ["headroom_feed", "headroom"], below=(0,))
    pad = xphv["bars"][0][1]
    vref_trunk = xphv["bar_x"][0]
    router.drop("VREF", vref_trunk, (pad.bottom + pad.top) / 2, pad)
    router.tie("met3", "VREF", vref_trunk, (pad.bottom + pad.top) / 2)
    router.tie("met3", "VREF", vref_trunk, top_levels["VREF"])
    router.drop("headroom_feed", strip_x(xphv["strips"][0]), top_levels["headroom_feed"], xphv["strips"][0])
    headroom_y = xphv["box"].top + 0.6
    router.drop("headroom", strip_x(xphv["strips"][1]), headroom_y, xphv["strips"][1])

    # start-up, timer and READY logic, the flat stack beside its upper rows
    x_full = long_right + 0.33 + WELL_EDGE
    stack_right = x_full + 0.42 * 3 + 0.77 + 0.47 + BAR_LOW + BAR + 0.3 + 0.29
    x_beside = stack_right + 0.77
    starts = {index: (x_full if index < 3 else x_beside) for index in range(len(LOGIC))}
    vss_x = x_beside + 0.31
    left_pool = [long_x + 0.16 + 0.7 * index for index in range(8)]
    left_pool = [x for x in left_pool if abs(x - vref_trunk) > 0.6 and x < x_full - 0.5]
    pool = (left_pool, [x for x in (vss_x + 0.7 * index for index in range(1, 12)) if x < width - 1.5])
    outside = {"starve": [top_levels["starve"]], "headroom": [headroom_y], "gate": [], "flat_mirror": [], "flat3": []}
    ends = {band_levels["tail"]: max(xs[:8]) + 2.0, band_levels["diode"]: long_x + 1.0}
    y_stack = y_array + 1.0 + TRACK * (len(BAND) - 1) + 0.83 + 0.42 + 0.39
    stack_pins, _ = flat_stack(canvas, x_full, y_stack)
    canvas.box("nsdm", x_full - IMPLANT, y_stack - 0.39 - IMPLANT, stack_right - 0.29 - 0.3, y_stack)
    top_pin = stack_pins["flat3"]
    extra = {12: [("flat3", strip_x(top_pin), top_pin)]}
    logic_top, logic_rows, rails, trunks = logic(canvas, router, starts, (y_array + 1.0, band_levels, ends), pool,
                                                 outside, {"headroom_low": (right_lines["headroom_low"], "met1")},
                                                 extra, stack_right)
    assert abs(logic_rows[1]["y"] + 0.42 + 0.39 - y_stack) < 0.01
    sy = {"flat_mirror": y_stack + 0.145, "gate": y_stack + SD + FLAT_L / 2}
    for net, y in sy.items():
        box = stack_pins[net]
        router.drop(net, strip_x(box), y, box)
        router.tie("met3", net, trunks[net], y)
    router.drop("gate", x_full + 0.42 * 3 + 0.77 + 0.47 + 0.385, sy["gate"])
    router.drop("flat_mirror", long_bars["flat_mirror"][0][0], sy["flat_mirror"], long_bars["flat_mirror"][0][1])
    for net, points in outside.items():
        for y in points:
            router.tie("met3", net, trunks[net], y)
    openings.append(db.Region(db.DBox(x_full - WELL_EDGE, y_stack - WELL_EDGE, stack_right + 0.13,
                                      y_stack + FLAT_L + 2 * SD + WELL_EDGE).to_itype(0.001)))
    for index, rail in rails.items():
        y = (rail.bottom + rail.top) / 2
        if LOGIC[index][1] == "p":
            router.drop("VSS", vss_x, y)
            router.tie("met3", "VSS", vss_x, y)
            canvas.box("met1", stack_right - 0.2, rail.bottom, rail.left + 0.3, rail.top)
        else:
            router.drop("VREC", rail.right - 0.3, y)
            router.tie("met2", "VREC", right_lines["VREC"], y)

    # one rectangular p-well for each pair of n rows around their rail, so that no
    # n-well between them is narrower than the 2 um of nwell.8
    for index, rail in rails.items():
        if LOGIC[index][1] != "p":
            continue
        pair_rows = [logic_rows[index - 1], logic_rows[index + 1]]
        low = min(row_info["y"] for row_info in pair_rows) - WELL_EDGE
        high = max(row_info["y"] + max(d[1] for d in row_info["devices"]) for row_info in pair_rows) + WELL_EDGE
        left = min(stack_right - 0.2, min(row_info["left"] for row_info in pair_rows) - WELL_EDGE)
        right = max(max(row_info["right"] for row_info in pair_rows), rail.right) + WELL_EDGE
        openings.append(db.Region(db.DBox(left, low, right, high).to_itype(0.001)))
    router.drop("VSS", vss_x, y_tap + 0.145)
    router.tie("met3", "VSS", vss_x, y_tap + 0.145)
    router.tie("met1", "headroom_low", right_lines["headroom_low"], levels["headroom_low"])

    # MIM capacitors over the devices
    # VREF: XCVP on a ptat plate and XCV on VSS, joined by their top plates
    canvas.box("met3", 0, 0, 25.28 + PLATE_TAB, 25.28)
    vref_p = mim(canvas, 0.14, 0.14, 25.0)
    xcv_x = 25.28 + PLATE_TAB + 1.2 + 0.5 + 1.2
    canvas.box("met3", xcv_x, 0, vss_x + 0.3, 19.28)
    vref_s = mim(canvas, xcv_x + 0.14, 0.14, 19.0)
    y = y_r1 + 0.96 + 0.5
    canvas.box("met4", vref_p.right - 1.0, y - 0.2, vref_s.left + 1.0, y + 0.2)
    island(canvas, xcv_x - 1.45, y)
    # timer and kick on one VSS plate over the array
    canvas.box("met3", xcv_x, 19.28, 29.4, 26.48)
    canvas.box("met3", 0, 26.48, 29.4, 49.76)
    canvas.box("met3", 23.84, 39.48, 34.12, 49.76)
    timer_top = mim(canvas, 0.14, 26.62, 20.0)
    kick_top = mim(canvas, 23.98, 39.62, 10.0)
    for net, x, y_strap in (("timer", 31.8, 31.6), ("kick", 32.6, 33.7)):
        if net == "kick":
            canvas.box("met4", x - 0.2, y_strap - 0.2, x + 0.2, kick_top.bottom + 1.0)
        else:
            canvas.box("met4", timer_top.right - 1.0, y_strap - 0.2, x + 0.2, y_strap + 0.2)
        via3(canvas, x, y_strap)
        canvas.box("met3", x - 0.25, min(y_strap, band_levels[net]) - 0.25, x + 0.25,
                   max(y_strap, band_levels[net]) + 0.25)
        via2(canvas, x, band_levels[net])
        router.extend(net, band_levels[net], x)
    # ready_n on VREC: its plate hangs from XCT's plate between the flat_mirror
    # and kick trunks, 1.2 um clear of both as a bottom plate must be, and its
    # top plate meets the ready_n trunk in met4
    left, right = trunks["flat_mirror"] + 0.15 + 1.27, trunks["kick"] - 0.15 - 1.26
    canvas.box("met3", left, 50.8, right, top - DIVIDER_HIGH - 0.2)
    ready_top = mim(canvas, left + 0.15, 51.0, 3.5, 4.6)
    y = 53.3
    canvas.box("met4", ready_top.right - 1.0, y - 0.2, trunks["ready_n"] + 0.2, y + 0.2)
    via3(canvas, trunks["ready_n"], y)
    router.line("met3", "ready_n", trunks["ready_n"], y)
    # divider: XCB on VSS and XCT on VREC, VSAMP on both top plates
    canvas.box("met3", 27.6, 49.76, 28.58, top - DIVIDER_LOW - 0.28)
    canvas.box("met3", 0, top - DIVIDER_LOW - 0.28, DIVIDER_LOW + 0.28 + PLATE_TAB, top)
    low_top = mim(canvas, 0.14, top - DIVIDER_LOW - 0.14, DIVIDER_LOW)
    xct_x = DIVIDER_LOW + 0.28 + PLATE_TAB + 1.2 + 0.5 + 1.2
    canvas.box("met3", xct_x, top - DIVIDER_HIGH - 0.28, xct_x + DIVIDER_HIGH + 0.28 + PLATE_TAB, top)
    high_top = mim(canvas, xct_x + 0.14, top - DIVIDER_HIGH - 0.14, DIVIDER_HIGH)
    y = folds["VSAMP"]
    canvas.box("met4", low_top.right - 1.0, y - 0.2, high_top.left + 1.0, y + 0.2)
    island(canvas, xct_x - 1.45, y)
    router.extend("VSAMP", y, xct_x - 1.45)
    canvas.label("met4", "VSAMP", high_top.left + 2.0, y)
    row_c = placed[("VSS", "tap1")]
    router.tie("met3", "VSS", DIVIDER_LOW + 0.42 + PLATE_TAB / 2, row_c["levels"]["VSS"])
    dummy = placed[("VREC", "VREC")]
    router.tie("met3", "VREC", xct_x + DIVIDER_HIGH + 0.14 + PLATE_TAB / 2 + 0.05, dummy["levels"]["VREC"])
    router.tie("met2", "VREC", right_lines["VREC"], dummy["levels"]["VREC"])
    tx = array_taps[-1] + 0.145
    via1(canvas, tx, y_array + ARRAY_HEIGHT - 0.3)
    via2(canvas, tx, y_array + ARRAY_HEIGHT - 0.3)
    canvas.box("met3", tx - 0.2, y_array + ARRAY_HEIGHT - 0.5, tx + 0.2, top - DIVIDER_HIGH)

    # ports
    canvas.label("met2", "VREC", xs[6] + 1.0, middle)
    canvas.label("met2", "VREF", 3.0, top_levels["VREF"])
    canvas.label("met2", "VBP", 6.0, band_levels["VBP"])
    canvas.label("met1", "VSS", 10.0, y_tap + 0.145)
    ready = [pin for pin in (logic_rows[5]["devices"][1][4]) if pin[0] == "READY"][0]
    canvas.label("met1", "READY", ready[1], logic_rows[5]["y"] + 0.5)

    # wells
    dnw = db.Region(db.DBox(0.4, y_dnw, width - 0.4, top - 0.4).to_itype(0.001))
    dnw -= db.Region(db.DBox(0, 0, cut[2], cut[3]).to_itype(0.001))
    canvas.top.shapes(canvas.index["dnwell"]).insert(dnw)
    well = dnw.sized(400)
    holes = db.Region()
    for opening in openings:
        holes += opening
    canvas.top.shapes(canvas.index["nwell"]).insert(well - holes)
    lv = db.Region()
    for opening in low_voltage:
        lv += opening
    canvas.top.shapes(canvas.index["hvi"]).insert(well - lv)

    router.finish()
    canvas.write(path)
    print(f"{width:.2f} x {top:.2f} = {width * top:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rivclamp_core.gds", *sys.argv[2:3])
