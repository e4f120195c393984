# ----------------------------------------------------------------------------
# draw.py  SKY130 shapes, transistors, taps and wires for klayout.db
# ----------------------------------------------------------------------------

import math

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


def strip_contacts(canvas, x, y1, y2, t):
    """licon, li, mcon and met1 down a strip of width SD from y1 to y2; returns the met1 box."""
    centres = contacts(y2 - y1)
    low, high = y1 + centres[0] - CUT / 2, y1 + centres[-1] + CUT / 2
    for centre in centres:
        cy = y1 + centre
        canvas.box("licon", x + 0.06, cy - CUT / 2, x + 0.06 + CUT, cy + CUT / 2, t)
        canvas.box("mcon", x + 0.06, cy - CUT / 2, x + 0.06 + CUT, cy + CUT / 2, t)
    canvas.box("li", x + 0.06, low - 0.08, x + 0.06 + CUT, high + 0.08, t)
    return canvas.box("met1", x + 0.015, low - 0.06, x + SD - 0.015, high + 0.06, t)


def fet(canvas, t, kind, w, gates, strips, below=()):
    """One diffusion of width w along y with gates (l, net) and strips (net or None).

    Consecutive gates on one net share a poly bar with contacts, above the
    diffusion, or below it for the runs whose index is in below. Returns
    {"strips": [met1 box or None], "bars": [(net, met1 box)], "box": diff box}.
    """
    implant, marker, thick = KINDS[kind]
    xs, x = [], 0.0
    for length, _ in gates:
        xs.append(x)
        x += SD + length
    total = x + SD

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
        x1 = xs[members[0]] + SD
        x2 = xs[members[-1]] + SD + gates[members[-1]][0]
        for index in members:
            gx = xs[index] + SD
            canvas.box("poly", gx, -ENDCAP if not low else w + ENDCAP, gx + gates[index][0], far, t)
        canvas.box("poly", x1, near, x2, far, t)
        cuts = []
        for index in members:
            gx, length = xs[index] + SD, gates[index][0]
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
        sx = xs[index] if index < len(gates) else total - SD
        pins.append(strip_contacts(canvas, sx, 0, w, t) if net is not None else None)
    if marker:
        canvas.box(marker, -LVTN, -LVTN, total + LVTN, w + LVTN, t)
    return {"strips": pins, "bars": bars, "box": t * db.DBox(0, 0, total, w) if t else db.DBox(0, 0, total, w),
            "length": total}


def fet_length(gates):
    return sum(length for length, _ in gates) + SD * (len(gates) + 1)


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
