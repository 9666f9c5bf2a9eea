# Core layout: comparator and integrator

import itertools
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "core.spice"
OUTPUT = ROOT / "build" / "gds" / "core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "capm": (89, 44), "m3_label": (70, 5),
}

# Sizes in nm
SD = 360            # source and drain stripe between gates
CUT = 170           # licon and mcon
CUT_PITCH = 360
CUT_END = 110       # cut columns keep this far from a diffusion's ends
GATE_CUT_Y = -400   # centre of the gate contacts below the diffusion
POLY_END = 150
STUB = 320          # m1 from a stripe or gate to its track
TRACK = 400         # m2
TRACK_PITCH = 600
TRACK_FIRST = 700   # first track from the row's edge
TRUNK = 400         # m3
TRUNK_PITCH = 1200
GAP = 500           # between diffusions in a row
WIDE_GAP = 900      # where the threshold implant changes
TAP = 450
TAP_EVERY = 8000    # latch-up: every diffusion near a tap
FINGER_MAX = 10000
RING_STEP = 1800
RING_CLEAR = 1500   # from the rows to the inner ring
FIELD_CLEAR = 2000  # from the rows to the trunks

# MIM arrays
ROW_GAP = 2200
COLUMN_GAP = 1000
PLATE_MARGIN = 1000
PLATE_INSET = 195
FIELD_TO_PLATE = 3000
STRAP_OUT = 1200
MIM_MARGIN = 800    # bottom plate round a capacitor in a row
ISLAND_GAP = 800    # from that plate to the m3 island of the top plate's via stack
MIM_GAP = 1000
WELL_GAP = 1200     # between an nfet and a pfet in a mixed row


def nm(value):
    return int(round(value * 1000))


def mirror(net):
    """The net that mirrors net across the axis: each p word becomes n and back, and the left part
    of a net that crosses the axis (net@left) becomes its mirror's right part."""
    net, _, part = net.partition("@")
    turned = "/".join("_".join({"p": "n", "n": "p"}.get(word, word) for word in piece.split("_"))
                      for piece in net.split("/"))
    return turned + {"": "", "left": "@right", "right": "@left"}[part]


# Schematic reading

def read_subcircuits(path, found=None):
    found = {} if found is None else found
    text = re.sub(r"\n\+", " ", path.read_text())
    current = None
    for line in text.split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subcircuits(path.parent / words[1].strip("'\""), found)
        elif head == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1].lower()] = {"pins": pins, "defaults": defaults, "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["lines"].append(words)
    return found


def evaluate(text, scope):
    return float(eval(text.strip("{}'\""), {"__builtins__": {}}, scope))


class Device:
    def __init__(self, name, model, nets, w, l):
        self.name, self.model, self.nets, self.w, self.l = name, model, nets, w, l

    @property
    def kind(self):
        return "mim" if "cap_mim" in self.model else "n" if "nfet" in self.model else "p"

    @property
    def vt(self):
        return "lvt" if self.model.endswith("_lvt") else "hvt" if self.model.endswith("_hvt") else ""


def flatten(subcircuits, top):
    devices = []

    def expand(name, prefix, nets, given):
        part = subcircuits[name]
        scope = {key: evaluate(value, {}) for key, value in part["defaults"].items()}
        scope.update({key: evaluate(value, scope) for key, value in given.items()})
        bound = dict(zip(part["pins"], nets))
        for words in part["lines"]:
            positional = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            instance, ends, model = positional[0].lower(), positional[1:-1], positional[-1].lower()
            local = [bound.get(end, prefix + end) for end in ends]
            if model in subcircuits:
                expand(model, f"{prefix}{instance}/", local, values)
            elif model.startswith("sky130_fd_pr__"):
                devices.append(Device(prefix + instance, model, local,
                                      nm(evaluate(values["w"], scope)), nm(evaluate(values["l"], scope))))

    expand(top, "", subcircuits[top]["pins"], {})
    return devices


# Drawing

class Canvas:
    """Boxes by layer. A flipped canvas mirrors every x about the axis."""

    def __init__(self, boxes=None, labels=None, flip=False):
        self.boxes = defaultdict(list) if boxes is None else boxes
        self.labels = [] if labels is None else labels
        self.flip = flip

    def flipped(self):
        return Canvas(self.boxes, self.labels, not self.flip)

    def box(self, layer, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x0, -x1
        self.boxes[layer].append(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x_centre, y0, y1):
        """A column of square cuts, centred between y0 and y1; returns its ends."""
        count = max(1, (y1 - y0 - CUT) // CUT_PITCH + 1)
        start = (y0 + y1) // 2 - ((count - 1) * CUT_PITCH + CUT) // 2
        for k in range(count):
            y = start + k * CUT_PITCH
            self.box(layer, x_centre - CUT // 2, y, x_centre + CUT // 2, y + CUT)
        return start, start + (count - 1) * CUT_PITCH + CUT

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("m1", x - 160, y - 160, x + 160, y + 160)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)


class Pin:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


class Strip:
    """One diffusion with its gates, left to right: sd holds one net more than gates."""

    def __init__(self, kind, vt, w, l, sd, gates):
        self.kind, self.vt, self.w, self.l, self.sd, self.gates = kind, vt, w, l, sd, gates

    width = property(lambda self: len(self.gates) * (self.l + SD) + SD)
    height = property(lambda self: self.w)
    implant = property(lambda self: self.kind)

    def mirrored(self):
        return Strip(self.kind, self.vt, self.w, self.l, [mirror(net) for net in self.sd[::-1]],
                     [mirror(net) for net in self.gates[::-1]])

    def draw(self, canvas, x, y):
        w, pins = self.w, []
        canvas.box("diff", x, y, x + self.width, y + w)
        for k, net in enumerate(self.sd):
            pins.append(contact_stripe(canvas, x + k * (self.l + SD) + SD // 2, y, w, net))
        for k, net in enumerate(self.gates):
            left = x + SD + k * (self.l + SD)
            centre, half = left + self.l // 2, max(self.l // 2, 135)
            cut = y + GATE_CUT_Y
            canvas.box("poly", left, cut - 165, left + self.l, y + w + POLY_END)
            canvas.box("poly", centre - half, cut - 165, centre + half, cut + 165)
            canvas.box("licon", centre - 85, cut - 85, centre + 85, cut + 85)
            canvas.box("li", centre - 85, cut - 185, centre + 85, cut + 185)
            canvas.box("mcon", centre - 85, cut - 85, centre + 85, cut + 85)
            canvas.box("npc", centre - half - 100, cut - 185, centre + half + 100, cut + 185)
            pins.append(Pin(net, centre, cut + 145, False))
        if self.vt:
            canvas.box("lvtn" if self.vt == "lvt" else "hvtp", x - 180, y - 180, x + self.width + 180, y + w + 180)
        return pins


class Tap:
    def __init__(self, kind, net, height):
        self.kind, self.net, self.w, self.vt = kind, net, height, "tap"

    width = TAP
    height = property(lambda self: self.w)
    implant = property(lambda self: "p" if self.kind == "n" else "n")

    def mirrored(self):
        return Tap(self.kind, mirror(self.net), self.w)

    def draw(self, canvas, x, y):
        canvas.box("tap", x, y, x + TAP, y + self.w)
        return [contact_stripe(canvas, x + TAP // 2, y, self.w, self.net)]


class Mim:
    """A MIM capacitor in a row. Its bottom plate goes down a via stack inside the plate's margin to
    a vss pin; its top plate reaches an m3 island clear of the plate and goes down there to its pin."""

    vt, implant, kind = "mim", None, None

    def __init__(self, net, size, flip=False):
        self.net, self.size, self.flip = net, size, flip

    width = property(lambda self: self.size + 2 * MIM_MARGIN + ISLAND_GAP + 500)
    height = property(lambda self: self.size + 2 * MIM_MARGIN)

    def mirrored(self):
        return Mim(mirror(self.net), self.size, not self.flip)

    def draw(self, canvas, x, y):
        s, m, w = self.size, MIM_MARGIN, self.width
        # Local x from the plate's side; a flipped element puts its island on the left
        def at(local):
            return x + w - local if self.flip else x + local
        def box(layer, x0, y0, x1, y1):
            canvas.box(layer, at(x0), y0, at(x1), y1)
        box("m3", 0, y, s + 2 * m, y + s + 2 * m)
        box("capm", m, y + m, m + s, y + m + s)
        box("m4", m + PLATE_INSET, y + m + PLATE_INSET, m + s - PLATE_INSET, y + m + s - PLATE_INSET)
        for cx, cy in top_plate_cuts(s):
            box("via3", m + cx - 100, y + m + cy - 100, m + cx + 100, y + m + cy + 100)
        middle = y + m + s // 2
        island = s + 2 * m + ISLAND_GAP
        box("m4", m + s - PLATE_INSET - 10, middle - 250, island + 500, middle + 250)
        for layer in ("m3", "m2"):
            box(layer, island, middle - 250, island + 500, middle + 250)
        for layer, half in (("via3", 100), ("via2", 100), ("via1", 75)):
            box(layer, island + 250 - half, middle - half, island + 250 + half, middle + half)
        box("m1", island + 90, middle - 160, island + 410, middle + 160)
        box("via2", m // 2 - 100, middle - 100, m // 2 + 100, middle + 100)
        box("m2", m // 2 - 250, middle - 250, m // 2 + 250, middle + 250)
        box("via1", m // 2 - 75, middle - 75, m // 2 + 75, middle + 75)
        box("m1", m // 2 - 160, middle - 160, m // 2 + 160, middle + 160)
        return [Pin(self.net, at(island + 250), middle, True), Pin("vss", at(m // 2), middle, True)]


class Overlay:
    """A MIM capacitor drawn over a long transistor, its top plate's pin beside the drain at the
    transistor's right end. The plates stay clear of the transistor's contacts, which sit below m3."""

    def __init__(self, host, mim):
        self.host, self.mim = host, mim
        self.kind, self.vt, self.implant, self.w = host.kind, host.vt, host.implant, host.w
        if host.width - SD - 700 < mim.width + SD:
            sys.exit("the capacitor does not fit over its transistor")

    width = property(lambda self: self.host.width)
    height = property(lambda self: self.host.height)

    def place(self, x, y):
        return x + self.host.width - 700 - self.mim.width, y + self.host.w // 2 - self.mim.height // 2

    def draw(self, canvas, x, y):
        return self.host.draw(canvas, x, y) + self.mim.draw(canvas, *self.place(x, y))


def contact_stripe(canvas, centre, y, height, net):
    """licon, li and mcon up a diffusion stripe; its pin is the m1 that leaves upwards."""
    bottom, top = canvas.cuts("licon", centre, y + CUT_END, y + height - CUT_END)
    canvas.cuts("mcon", centre, y + CUT_END, y + height - CUT_END)
    canvas.box("li", centre - 85, bottom - 100, centre + 85, top + 100)
    return Pin(net, centre, bottom - 60, True)


def ring(canvas, box, net, kind):
    """A tap ring round box. Returns the two ties at its top corners, left and right."""
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    for a, b, c, d in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        canvas.box("tap", a, b, c, d)
        canvas.box("nsdm" if kind == "n" else "psdm", a - 125, b - 125, c + 125, d + 125)
        canvas.box("li", a + 140, b + 140, c - 140, d - 140)
        if c - a > d - b:
            # Cuts along a side start clear of the corners, where the other sides' cuts are
            count = (c - a - 800 - CUT) // 720 + 1
            start = (a + c) // 2 - ((count - 1) * 720) // 2
            for k in range(count):
                canvas.box("licon", start + k * 720 - 85, (b + d) // 2 - 85, start + k * 720 + 85, (b + d) // 2 + 85)
        else:
            for yc in range(b + 800, d - 800, 720):
                canvas.box("licon", (a + c) // 2 - 85, yc - 85, (a + c) // 2 + 85, yc + 85)
    ties = []
    for side in (-1, 1):
        x, y = side * (x1 - TAP // 2 - 300), y1 - TAP // 2
        for k in range(3):
            canvas.box("mcon", x - 85 - side * k * 360, y - 85, x + 85 - side * k * 360, y + 85)
        canvas.box("m1", x - side * 880, y - 160, x + side * 160, y + 160)
        canvas.via1(x, y)
        ties.append((net, x, y))
    return ties


# Rows

class Row:
    """Elements left to right, centred on the axis."""

    def __init__(self, kind, well, elements, mirrored=False):
        self.kind, self.well, self.elements, self.mirrored = kind, well, elements, mirrored

    height = property(lambda self: max(element.height for element in self.elements))

    @property
    def width(self):
        return sum(e.width for e in self.elements) + sum(gap(a, b) for a, b in zip(self.elements, self.elements[1:]))


def gap(a, b):
    if "mim" in (a.vt, b.vt):
        return MIM_GAP
    if a.kind != b.kind:
        return WELL_GAP
    return GAP if (a.vt, a.implant) == (b.vt, b.implant) or "tap" in (a.vt, b.vt) else WIDE_GAP


def with_taps(kind, well, elements, height, ends=True):
    """Taps between the elements, close enough for the latch-up rules."""
    net = "vss" if kind == "n" else well
    placed, run = ([Tap(kind, net, height)] if ends else []), 0
    for element in elements:
        if run and run + element.width > TAP_EVERY:
            placed.append(Tap(kind, net, height))
            run = 0
        placed.append(element)
        run += element.width + GAP
    return placed + [Tap(kind, net, height)]


def plain_row(kind, well, elements):
    height = max(element.height for element in elements)
    return Row(kind, well, with_taps(kind, well, elements, height))


def mirrored_row(kind, well, left, centre=(), taps=True):
    """left, then the centre, then left mirrored with every p net turned into its n net."""
    height = max(element.height for element in list(left) + list(centre))
    if taps:
        left = with_taps(kind, well, left, height)
    right = [element.mirrored() for element in reversed(left)]
    return Row(kind, well, list(left) + list(centre) + right, mirrored=True)


def draw_implants(canvas, row, placed, base):
    """Select implants split halfway across each gap, and the well over a pfet row."""
    for index, (element, x) in enumerate(placed):
        if element.implant is None:
            continue
        left = gap(placed[index - 1][0], element) // 2 if index else 300
        right = gap(element, placed[index + 1][0]) // 2 if index + 1 < len(placed) else 300
        layer = "psdm" if element.implant == "p" else "nsdm"
        canvas.box(layer, x - left, base - 125, x + element.width + right, base + element.height + 125)
    if row.kind == "p":
        x0, x1 = placed[0][1] - 600, placed[-1][1] + placed[-1][0].width + 600
        canvas.box("nwell", x0, base - 400, x1, base + row.height + 400)
    elif row.kind == "mixed":
        # A well over each run of pfets and n taps
        runs, current = [], []
        for element, x in placed:
            if getattr(element, "kind", None) == "p":
                current.append((element, x))
            elif current:
                runs.append(current)
                current = []
        for run in runs + ([current] if current else []):
            x0, x1 = run[0][1] - 250, run[-1][1] + run[-1][0].width + 250
            canvas.box("nwell", x0, base - 250, x1, base + max(e.height for e, _ in run) + 250)


class Channel:
    def __init__(self, up, pins, y):
        self.up, self.pins, self.y = up, pins, y
        self.slots, self.mirrored = [], False

    def nets(self):
        return {pin.net for pin in self.pins}

    def slot_y(self, index):
        return self.y + (TRACK_FIRST + index * TRACK_PITCH) * (1 if self.up else -1)

    def track_of(self, net):
        return next(index for index, slot in enumerate(self.slots) if net in slot)


class Block:
    def __init__(self, channels, half, outer, bottom, top, mirrored):
        self.channels, self.half, self.outer, self.bottom, self.top, self.mirrored = channels, half, outer, bottom, top, mirrored


class Stack:
    """Rows stacked upwards, each with its gate channel below and its stripe channel above. A block
    is the rows of one add(); its local nets stay inside it, on trunks just beside its rows."""

    def __init__(self):
        self.canvas = Canvas()
        self.channels, self.ties, self.blocks, self.keepouts, self.bridge_heights = [], [], [], [], []
        self.y = 0
        self.half = 0

    def add(self, rows, rings=(), bridges=0):
        """rings: (net, kind) from the inside out, round all of rows; bridges: room above the rows
        for that many m4 bridges."""
        margin = RING_STEP * len(rings) + RING_CLEAR if rings else 0
        start, first = self.y, len(self.channels)
        self.y += margin
        for row in rows:
            placed, x = [], -row.width // 2
            for index, element in enumerate(row.elements):
                placed.append((element, x))
                x += element.width + (gap(element, row.elements[index + 1]) if index + 1 < len(row.elements) else 0)
            probe = [pin for element, x in placed for pin in element.draw(Canvas(), x, 0)]
            below = {pin.net for pin in probe if not pin.up}
            base = self.y + 400 + (max(1, len(slots_for(below))) - 1) * TRACK_PITCH + TRACK_FIRST - GATE_CUT_Y + 185
            pins = [pin for element, x in placed for pin in element.draw(self.canvas, x, base)]
            draw_implants(self.canvas, row, placed, base)
            for element, x in placed:
                mim, at, y = element, x, base
                if isinstance(element, Overlay):
                    mim, (at, y) = element.mim, element.place(x, base)
                if isinstance(mim, Mim):
                    self.keepouts.append((at - 1600, y - 600, at + mim.width + 800, y + mim.height + 600))
            gates = Channel(False, [pin for pin in pins if not pin.up], base + GATE_CUT_Y - 185)
            stripes = Channel(True, [pin for pin in pins if pin.up], base + row.height + POLY_END)
            self.channels += [gates, stripes]
            self.y = stripes.y + TRACK_FIRST + (len(slots_for(stripes.nets())) - 1) * TRACK_PITCH + 600
        half = max(row.width for row in rows) // 2
        outer = half
        spare = [self.y + 1000 + 2000 * k for k in range(bridges)]
        self.y += 2000 * bridges
        self.bridge_heights += spare
        self.y += margin
        if rings:
            content = db.Box(-half - RING_CLEAR, start + margin - 300, half + RING_CLEAR, self.y - margin + 300)
            for index, (net, kind) in enumerate(rings):
                box = content.enlarged(RING_STEP * index, RING_STEP * index)
                self.ties += ring(self.canvas, box, net, kind)
                if kind == "n":
                    self.canvas.box("nwell", box.left - 180, box.bottom - 180, box.right + 180, box.top + 180)
                outer = box.right
        mirrored = any(row.mirrored for row in rows)
        for channel in self.channels[first:]:
            channel.mirrored = mirrored
        self.blocks.append(Block(self.channels[first:], half, outer, start, self.y, mirrored))
        self.half = max(self.half, outer)
        self.y += 800


SIDES = {}   # net: "left", "right" or "both", from a first placement


# The top plates' trunks run on m4, where the residue nodes' tracks pass below them with m3 empty
TOP_PLATES = ("top_p", "top_n")
RESIDUE_NODES = ("int1_p", "int1_n", "int2_p", "int2_n")

# Nets whose load sets the comparator's timing take the tracks nearest their rows
NEAR = ("/ramp", "/ramp_ln", "/late_slow", "/late_x", "/timer", "/late", "/evaluate", "/run", "/run_b")


def slots_for(nets):
    """Track slots of a channel, nearest the row first. A left net shares its slot with its mirror
    on the right. A net on both sides runs full width, and a pair of such nets runs between two vss
    shields, so that each slot's neighbours on the left mirror those on the right."""
    split, common, crossing = [], [], []
    for net in sorted(nets, key=lambda net: (next((k for k, name in enumerate(NEAR) if net.endswith(name)), len(NEAR)), net)):
        partner, side = mirror(net), SIDES.get(net, "both")
        if side == "left":
            split.append([net] + ([partner] if partner in nets else []))
        elif side == "right":
            if mirror(net) not in nets:
                split.append([net])
        elif partner == net:
            common.append([net])
        elif net < partner or partner not in nets:
            crossing.append(net)
    # Keep evaluate off the tracks beside the latch outputs, whose overshoot above vdda its edge sets
    if any("/out_" in net for net in nets):
        common.sort(key=lambda slot: slot[0].endswith("/evaluate"))

    # Put a supply track between the top plates' track and the residue nodes' tracks. Without it
    # the top plates' steps reach int1 and int2 through 0.2 um of m2 side by side.
    plates = [slot for slot in split if slot[0] in TOP_PLATES]
    supply = [slot for slot in common if slot[0] in ("vdda", "vss")][:1]
    if plates and supply and any(slot[0] in RESIDUE_NODES for slot in split):
        rest = [slot for slot in split if slot not in plates]
        split = plates + supply + rest if "vcm" in nets else rest + supply + plates
        common = [slot for slot in common if slot not in supply]

    # p nets outward, then their mirrors inward again, so that each crossing net's neighbours mirror its partner's
    ordered = [[net] for net in crossing] + [[mirror(net)] for net in reversed(crossing) if mirror(net) in nets]
    return split + common + ([["vss"]] + ordered + [["vss"]] if crossing else [])


def classify(stack, links):
    """A net is on one side when all its pins and links are left of the axis and its mirror's
    are all right of it; every other net is on both."""
    sides = defaultdict(set)
    for channel in stack.channels:
        for pin in channel.pins:
            sides[pin.net].add("left" if pin.x < 0 else "right")
    for net, x, _ in stack.ties + links:
        sides[net].add("left" if x < 0 else "right")
    SIDES.clear()
    for net, found in sides.items():
        partner = mirror(net)
        if partner != net and found == {"left"} and sides.get(partner) == {"right"}:
            SIDES[net], SIDES[partner] = "left", "right"
    for net in sides:
        SIDES.setdefault(net, "both")


# MIM arrays

class Array:
    """Rows of MIM units: each row is (unit size, [net, or None for a dummy]). Its first net is
    strapped in the gap above the row and its second in the gap below; the straps leave to the left,
    towards the trunks."""

    def __init__(self, rows, name):
        self.rows, self.name = rows, name

    def size(self):
        width = max(len(nets) * (size + COLUMN_GAP) for size, nets in self.rows) - COLUMN_GAP
        height = sum(size for size, _ in self.rows) + ROW_GAP * (len(self.rows) + 1)
        return width, height

    def draw(self, canvas, x0, y0, links):
        width, height = self.size()
        canvas.box("m3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + width + PLATE_MARGIN, y0 + height + PLATE_MARGIN)
        sign = -1 if canvas.flip else 1
        y = y0 + ROW_GAP
        for size, nets in self.rows:
            strapped = [net for net in dict.fromkeys(nets) if net]
            x = x0
            for net in nets:
                mim_unit(canvas, x, y, size, None if net is None else strapped.index(net))
                x += size + COLUMN_GAP
            for order, net in enumerate(strapped):
                strap_y = y + size + 650 if order == 0 else y - 650
                canvas.box("m4", x0 - STRAP_OUT, strap_y - 200, x0 + width, strap_y + 200)
                links.append((net, sign * (x0 - STRAP_OUT), strap_y))
            y += size + ROW_GAP
        # Bottom plate to vss through the margin below the first row
        strap_y = y0 + ROW_GAP // 2 - 400
        canvas.box("m4", x0 - STRAP_OUT, strap_y - 200, x0 + width, strap_y + 200)
        for x in range(x0 + 500, x0 + width, 2000):
            canvas.via3(x, strap_y)
        links.append(("vss", sign * (x0 - STRAP_OUT), strap_y))


def top_plate_cuts(size):
    """Centres of the via3s under a top plate, from the capacitor's corner."""
    count = max(1, (size - 1000) // 1200 + 1)
    if count == 1:
        return [(size // 2, size // 2)]
    pitch = (size - 1200) // (count - 1) // 10 * 10
    return [(600 + i * pitch, 600 + j * pitch) for i in range(count) for j in range(count)]


def mim_unit(canvas, x, y, size, strap):
    """capm on the bottom plate, the m4 top plate on via3s, and a tab to its strap: 0 above, 1 below,
    None for a dummy, whose top plate goes to the bottom plate beside it."""
    inset = PLATE_INSET
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("m4", x + inset, y + inset, x + size - inset, y + size - inset)
    for cx, cy in top_plate_cuts(size):
        canvas.via3(x + cx, y + cy)
    centre, half = x + size // 2, min(500, size // 2 - inset)
    if strap is None:
        canvas.box("m4", x + size - inset, y + size // 2 - 300, x + size + COLUMN_GAP // 2 + 165, y + size // 2 + 300)
        canvas.via3(x + size + COLUMN_GAP // 2, y + size // 2)
    elif strap == 0:
        canvas.box("m4", centre - half, y + size - inset - 10, centre + half, y + size + 850)
    else:
        canvas.box("m4", centre - half, y - 850, centre + half, y + inset + 10)


def unit_of(mims, net):
    sizes = {(device.w, device.l) for device in mims[net]}
    if len(sizes) != 1 or len(set(next(iter(sizes)))) != 1:
        sys.exit(f"the capacitors on {net} are not one square unit")
    return mims[net][0].w, len(mims[net])


def with_spares(rows, counts):
    """Turn the places that a net does not need into dummies, alternately at the two ends of its
    rows nearest the middle."""
    middle = (len(rows) - 1) / 2
    for net, count in counts.items():
        mine = sorted((r for r, row in enumerate(rows) if net in row), key=lambda r: (abs(r - middle), r))
        spare = sum(row.count(net) for row in rows) - count
        if spare < 0:
            sys.exit(f"{net} needs more places")
        for k in range(spare):
            row = rows[mine[(k // 2) % len(mine)]]
            places = [i for i, name in enumerate(row) if name == net]
            row[places[0] if k % 2 == 0 else places[-1]] = None
    return rows


def integrator_array(mims):
    """C1 and C2 of one side in single-net rows, mirrored about the middle row, in a ring of dummies."""
    columns = 14
    size, count1 = unit_of(mims, "int1_n")
    _, count2 = unit_of(mims, "int2_n")
    rows1, rows2 = math.ceil(count1 / columns), math.ceil(count2 / columns)
    half = ["int2_n", "int1_n", "int2_n", "int1_n", "int2_n", "int2_n", "int1_n"][: (rows1 + rows2 + 1) // 2]
    if half.count("int1_n") * 2 < rows1 or half.count("int2_n") * 2 < rows2:
        sys.exit("C1 or C2 needs more rows")
    rows = with_spares([[net] * columns for net in half + half[::-1]], {"int1_n": count1, "int2_n": count2})
    rows = [[None] * (columns + 2)] + [[None] + row + [None] for row in rows] + [[None] * (columns + 2)]
    return Array([(size, row) for row in rows], "C1 and C2")


def low_noise_array(mims, prefix):
    net = prefix + "x_ln_n"
    size, count = unit_of(mims, net)
    rows = with_spares([[net] * 4 for _ in range(math.ceil(count / 4))], {net: count})
    return Array([(size, row) for row in rows], "x_ln")


# Placement

def strip_for(device, single=False):
    d, g, s, _ = device.nets
    fingers = 1
    if device.w > FINGER_MAX and not single:
        fingers = math.ceil(device.w / FINGER_MAX)
        while device.w % fingers or (device.w // fingers) % 10:
            fingers += 1
    sd = [d if k % 2 == 0 else s for k in range(fingers + 1)]
    return Strip(device.kind, device.vt, device.w // fingers, device.l, sd, [g] * fingers)


class Placement:
    def __init__(self, devices):
        self.devices = {device.name: device for device in devices}
        self.used = set()

    def take(self, pattern):
        found = [self.devices[name] for name in self.devices if re.fullmatch(pattern, name) and name not in self.used]
        if not found:
            sys.exit(f"no device left for {pattern}")
        self.used.update(device.name for device in found)
        return found

    def strips(self, *patterns, single=False):
        return [strip_for(device, single) for pattern in patterns for device in self.take(pattern)]

    def sided(self, *patterns):
        """Strips of the p side's devices; their n side partners are taken as the mirror."""
        found = [device for pattern in patterns for device in self.take(pattern)]
        for device in found:
            nets = [mirror(net) for net in device.nets]
            partner = [other for other in self.devices.values() if other.name not in self.used
                       and other.model == device.model and other.nets in (nets, [nets[2], nets[1], nets[0], nets[3]])
                       and (other.w, other.l) == (device.w, device.l)]
            if len(partner) != 1:
                sys.exit(f"{device.name} has no single mirror partner")
            self.used.add(partner[0].name)
        return [strip_for(device) for device in found]

    def left(self):
        return [name for name in self.devices if name not in self.used]


# The first stage: four rows of eight units a side, each unit two 15 um fingers of one group on the
# group's common source. The rows turn about the half's centre, so that the 1, 3 and 12 unit groups
# share one centroid; the n side mirrors the p side across the axis.
PAIR_ROWS = ["bbbsbbab", "babbabbb", "bbbabbab", "babbsbbb"]
PAIR_GROUPS = {"s": ("sig", "top", "cs1"), "a": ("int1", "int1", "cs3"), "b": ("int2", "int2", "cs12")}


def pair_rows(place, comparator):
    widths, lengths = set(), set()
    for code, (group, gate, _) in PAIR_GROUPS.items():
        found = place.take(rf"{comparator}xmp_{group}_\d+")
        place.take(rf"{comparator}xmn_{group}_\d+")
        fingers = 2 * sum(pattern.count(code) for pattern in PAIR_ROWS)
        total = sum(device.w for device in found)
        if total % (fingers * 10):
            sys.exit(f"the {group} fingers do not split into {fingers} equal ones")
        widths.add(total // fingers)
        lengths |= {device.l for device in found}
    if len(widths) != 1 or len(lengths) != 1:
        sys.exit("the first stage's groups need fingers of one size")
    w, l = widths.pop(), lengths.pop()
    rows = []
    for pattern in PAIR_ROWS:
        # Give each signal unit its own diffusion. Its gates then sit 1.2 um from the 12x
        # neighbours' with two x_p stripes between, instead of 0.36 um across one.
        strips = []
        for signal, run in itertools.groupby(pattern, key=lambda code: code == "s"):
            codes = "".join(run)
            for part in (codes if signal else [codes]):
                sd, gates = [comparator + "x_p"], []
                for code in part:
                    _, gate, source = PAIR_GROUPS[code]
                    gates += [gate + "_p"] * 2
                    sd += [comparator + source, comparator + "x_p"]
                strips.append(Strip("p", "lvt", w, l, sd, gates))
        half = [dummy("p", "lvt", w, l, "vdda")] + strips
        rows.append(mirrored_row("p", "vdda", half, [Tap("p", "vdda", w)], taps=False))
    report_centroids()
    return rows


def report_centroids():
    for code, (group, _, _) in PAIR_GROUPS.items():
        places = [(column, row) for row, pattern in enumerate(PAIR_ROWS) for column, name in enumerate(pattern) if name == code]
        x = sum(column for column, _ in places) / len(places)
        y = sum(row for _, row in places) / len(places)
        print(f"  {group:5s} {len(places):2d} units a side, centroid at unit {x:.2f}, row {y:.2f}")


def dummy(kind, vt, w, l, net):
    return Strip(kind, vt, w, l, [net, net], [net])


def run_gate(place, comparator, kind):
    """The run NAND and its inverter, drawn symmetric about the axis so that out_p and out_n see
    the same evaluate and run_b. Returns the inverter's half for the left of the row, and the
    centre: the out_p device, the evaluate device in two fingers, and the out_n device.

    The NAND's stack puts out_p between mid1 and mid2 and out_n between mid2 and vss, so the
    stripes next to their gates differ; mid2 takes the outer ends so that its track is mirrored."""
    nand, inverter = comparator + "xrun1/", comparator + "xrun2/"
    found = {device.name.rpartition("/")[2]: device for device in place.take(re.escape(nand) + rf"x{kind}\w")}
    half = place.take(re.escape(inverter) + rf"x{kind}")[0]
    evaluate, out_p, out_n = (found[f"x{kind}{letter}"] for letter in "abc")
    if half.w % 20 or evaluate.w % 20:
        sys.exit("the run gate's devices do not split into two equal fingers")
    run, run_b = half.nets[0], half.nets[1]
    other = "vss" if kind == "n" else "vdda"
    side = [Strip(kind, "", half.w // 2, half.l, [run, other], [run_b])]
    if kind == "n":
        mid1, mid2 = evaluate.nets[2], out_p.nets[2]
        centre = [Strip(kind, "", out_p.w, out_p.l, [mid2, mid1], [out_p.nets[1]]),
                  Strip(kind, "", evaluate.w // 2, evaluate.l, [mid1, run_b, mid1], [evaluate.nets[1]] * 2),
                  Strip(kind, "", out_n.w, out_n.l, [other, mid2], [out_n.nets[1]])]
    else:
        centre = [Strip(kind, "", out_p.w, out_p.l, [run_b, other], [out_p.nets[1]]),
                  Strip(kind, "", evaluate.w // 2, evaluate.l, [other, run_b, other], [evaluate.nets[1]] * 2),
                  Strip(kind, "", out_n.w, out_n.l, [other, run_b], [out_n.nets[1]])]
    return side, centre


def build(devices):
    place = Placement(devices)
    stack = Stack()
    c, i = "xcomparator/", "xintegrator/"
    mims = defaultdict(list)
    for device in devices:
        if device.kind == "mim":
            mims[device.nets[0]].append(device)

    def capacitors(net):
        """The MIM units of net as row elements; the mirror net's units are taken with them."""
        found = [device for device in mims[net] if device.name not in place.used]
        for device in found + (mims[mirror(net)] if mirror(net) != net else []):
            if device.w != device.l:
                sys.exit(f"{device.name} is not square")
            place.used.add(device.name)
        return [Mim(net, device.w) for device in found]

    def gates(names, kind, sided=False):
        take = place.sided if sided else place.strips
        return [s for name in names for s in take(re.escape(c + name) + rf"/x{kind}\w*")]

    # Place the tail capacitors
    caps = place.strips(c + r"xmtail_0", c + r"xmtail_ln_\d+", single=True)
    for start in range(0, len(caps), 4):
        stack.add([plain_row("n", "vss", caps[start:start + 4])])

    # Place the integrator switches, their drivers between the two sides
    stack.add([mirrored_row("n", "vss", place.sided(i + r"xm\w+_p_n"), place.strips(i + r"xm\w+_[12]n")),
               mirrored_row("p", "vdda", place.sided(i + r"xm\w+_p_p"), place.strips(i + r"xm\w+_[12]p"))])

    # Place the tail switches just below the first stage, which keeps its common sources short, the
    # 1, 3 and 12 unit groups interleaved so that their centroids lie within half a unit of the
    # rows' middle; the test switches flank the signal pair's
    fast, slow, seen = [], [], defaultdict(int)
    for code in "bbbabbbsabbbabbb":
        group = PAIR_GROUPS[code][0]
        fast += place.strips(c + f"xmsw_{group}_{seen[group]}")
        slow += place.strips(c + f"xmsw_{group}_{seen[group]}_ln")
        seen[group] += 1
        if code == "s":
            fast = fast[:-1] + place.strips(c + r"xmsw_test_[01]") + fast[-1:] + place.strips(c + r"xmsw_test_[23]")
    # The common sources' joins at the end of the low-noise row, their NAND in one row just below
    # the tail rows, where gate_res_f already runs
    slow = place.strips(c + "xmjoin", c + "xmjoin3") + slow
    join = [Tap("n", "vss", 500)] + gates(["xjoin"], "n") + gates(["xjoin"], "p") + [Tap("p", "vdda", 500)]
    stack.add([Row("mixed", None, join), plain_row("p", c + "tail", fast), plain_row("p", c + "tail", slow)])

    # Place the first stage in its rings
    stack.add(pair_rows(place, c), rings=[("vdda", "n"), ("vss", "p")])

    # Place the integrating nodes' switches
    stack.add([mirrored_row("n", "vss", place.sided(c + "xmreset_p", c + "xmln_p", c + "xmln_clear_p"))])

    # Place the second stage, the latch and the output latch in one ring
    m2, m3 = place.sided(c + "xm2_p")[0], place.sided(c + "xm3_p")[0]
    buffers = ["xbuf_p1", "xbuf_p2", "xbuf_p3", "xsr_p"]
    run_n, centre_n = run_gate(place, c, "n")
    run_p, centre_p = run_gate(place, c, "p")
    stack.add([
        mirrored_row("p", "vdda", [dummy("p", "", m2.w, m2.l, "vdda"), m2], place.strips(c + "xm2_tail_f", c + "xm2_tail_ln")),
        mirrored_row("n", "vss", place.sided(c + "xmd_reset_p", c + "xmd_ln_p", c + "xmd_ln_clear_p")),
        mirrored_row(None, None, capacitors(c + "d_ln_p"), taps=False),
        mirrored_row("n", "vss", [dummy("n", "lvt", m3.w, m3.l, "vss"), m3] + place.sided(c + "xm4_p"), place.strips(c + "xm3_tail")),
        mirrored_row("p", "vdda", place.sided(c + "xm5_p", c + "xm6_p", c + "xm7_p", c + "xme_ln_p", c + "xme_ln_charge_p")),
        mirrored_row(None, None, capacitors(c + "e_ln_p") + capacitors(c + "e_p"), taps=False),
        mirrored_row("n", "vss", gates(buffers, "n", sided=True) + run_n, centre_n),
        mirrored_row("p", "vdda", gates(buffers, "p", sided=True) + run_p, centre_p),
    ], rings=[("vss", "p")], bridges=6)

    # Place the clock and setting buffers beside the tail capacitors' charging switches
    clock = ["xclk1", "xclk2", "xclk3", "xln1", "xln2", "xlnsw"]
    stack.add([plain_row("n", "vss", gates(clock, "n")),
               plain_row("p", "vdda", gates(clock, "p") + place.strips(c + "xmtail_charge", c + "xmtail_ln", c + "xmtail_ln_charge"))])

    # Place the timer in one row, the ramp's capacitor over its long nfet and the ramp's pins beside it
    def one(name):
        return place.strips(re.escape(c + name))[0]

    ramp_down = one("xmramp_down")
    ramp_down.sd = ramp_down.sd[::-1] if ramp_down.sd[0] == c + "ramp" else ramp_down.sd
    ramp_up = one("xmramp_up")
    ramp_up.sd = ramp_up.sd if ramp_up.sd[0] == c + "ramp" else ramp_up.sd[::-1]
    over = Overlay(ramp_down, capacitors(c + "ramp")[0])
    nfets = [Tap("n", "vss", 500)] + gates(["xtime", "xlate2", "xlate1"], "n") + [one("xlate/xnb"), Tap("n", "vss", 500), over, one("xlate/xna")]
    pfets = [ramp_up, one("xlate/xpa"), one("xmramp_ln"), one("xmramp_ln_charge"), one("xlate/xpb")]
    pfets += gates(["xlate1", "xlate2", "xtime"], "p") + [Tap("p", "vdda", 500)]
    stack.add([Row("mixed", None, nfets + pfets + capacitors(c + "ramp_ln"))])

    # Place the residue setting and the tail gating logic
    names = ["xres1", "xres2", "xjoin_ln", "xjoin_en", "xgate_f", "xgate_res_f", "xgate_l", "xgate_res_l", "xgate_test", "xgate2_f", "xgate2_l"]
    stack.add([plain_row("n", "vss", gates(names, "n")), plain_row("p", "vdda", gates(names, "p"))])

    arrays = defaultdict(list)
    for name in place.left():
        device = place.devices[name]
        if device.kind == "mim":
            arrays[device.nets[0]].append(device)
            place.used.add(name)
    if place.left():
        sys.exit(f"devices not placed: {', '.join(place.left())}")
    return stack, arrays


# Trunks

class Columns:
    """m3 trunk places on a grid of TRUNK_PITCH about the axis: column k is at k TRUNK_PITCH, and
    holds trunks whose spans keep clear of each other and of the capacitors in the rows."""

    def __init__(self, keepouts):
        self.used = defaultdict(list)
        self.x = {}   # net: [left x or None, right x or None]
        for x0, y0, x1, y1 in keepouts:
            for k in range(x0 // TRUNK_PITCH - 1, x1 // TRUNK_PITCH + 2):
                if x0 - 500 <= k * TRUNK_PITCH <= x1 + 500:
                    self.used[k].append((y0, y1))

    def free(self, k, low, high):
        return all(high + TRUNK_PITCH < a or low - TRUNK_PITCH > b for a, b in self.used[k])

    def take(self, k, net, low, high):
        # The neighbouring columns stay empty over the span, to keep the coupling between trunks low
        for column in (k - 1, k, k + 1):
            self.used[column].append((low, high))
        self.x.setdefault(net, [None, None])[0 if k < 0 else 1] = k * TRUNK_PITCH

    def place(self, item, low, high, near=None, start=0):
        """Put an item (one net, or a pair of nets that cross the axis) on columns mirrored about
        the axis: near a wanted column, or else in the first free ones at least start out. A p net
        and its n mirror take columns -k and k; a crossing pair takes -k for one net and k for the
        other, and another two for the other way round when placed out in the fields; a net that is
        its own mirror takes column 0, or both -k and k."""
        first, candidates = item[0], []
        if near is not None:
            order = sorted(range(-200, 201), key=lambda k: (abs(k - near), k))
            if mirror(first) == first:
                candidates = [[(0, first)]] + [[(-k, first), (k, first)] for k in range(1, 200)]
            else:
                candidates = [[(k, first), (-k, mirror(first))] for k in order if k != 0]
        else:
            column = -(-start // TRUNK_PITCH)
            for k in range(column, column + 400):
                if mirror(first) == first:
                    candidates.append([(-k, first), (k, first)])
                elif len(item) == 1:
                    candidates.append([(-k, first), (k, mirror(first))])
                else:
                    candidates.append([(-k, first), (k, mirror(first)), (-k - 1, mirror(first)), (k + 1, first)])
        for choice in candidates:
            if len({k for k, _ in choice}) == len(choice) and all(self.free(k, low, high) for k, _ in choice):
                for k, net in choice:
                    self.take(k, net, low, high)
                return
        sys.exit(f"no room for the trunk of {first}")

    def extent(self):
        return (max(abs(k) for k in self.used) + 1) * TRUNK_PITCH if self.used else 0


def items_of(nets):
    items = []
    for net in sorted(nets):
        partner, side = mirror(net), SIDES.get(net, "both")
        if side == "left" or partner == net:
            items.append([net])
        elif side == "both" and net < partner:
            items.append([net, partner])
    return items


class Field:
    """m3 trunks. Most run over the rows beside their pins, mirrored about the axis. The nets that
    meet the capacitor arrays or the rings, and the p and n nets that pass rows that are not
    mirrored, run in two fields beside the rows, clear of every block that their spans pass."""

    def __init__(self, stack, links, ports):
        self.stack, self.ports = stack, ports
        self.parts = {net.partition("@")[0] for channel in stack.channels for net in channel.nets() if "@" in net}
        extra = stack.ties + links
        outside = {net for net, _, _ in extra}
        places, pins = defaultdict(list), defaultdict(list)
        for channel in stack.channels:
            for index, slot in enumerate(channel.slots):
                for net in slot:
                    places[net].append(channel.slot_y(index))
            for pin in channel.pins:
                pins[pin.net].append(pin.x)
        for net, _, y in extra:
            places[net].append(y)
        needed = {net for net in places if len(places[net]) + len(places.get(mirror(net), [])) > 2
                  or net in ports or net in outside or "@" in net}
        needed |= {net for net in places if mirror(net) in needed}
        # Each net that crosses the axis gets an m4 bridge between its two parts' trunks, in the
        # room left above its block's rows: p nets upwards, then their mirrors down again, so that
        # each bridge's neighbours mirror its partner's. The latch outputs take the middle two,
        # where every crossing of theirs with another pair's bridge or trunk has its mirror.
        firsts = sorted((net for net in self.parts if net < mirror(net)), key=lambda net: (net.endswith("/out_n"), net))
        order = firsts + [mirror(net) for net in reversed(firsts)]
        if len(order) > len(stack.bridge_heights):
            sys.exit("no room for the bridges")
        self.bridges = dict(zip(order, stack.bridge_heights))
        for net, y in self.bridges.items():
            places[net + "@left"].append(y)
            places[net + "@right"].append(y)
        self.span = {}
        for net in needed:
            ys = places[net] + places.get(mirror(net), [])
            self.span[net] = (min(ys) - 400, max(ys) + 400)
        plain = [block for block in stack.blocks if not block.mirrored]

        def in_fields(net):
            low, high = self.span[net]
            crosses_plain = any(block.bottom <= high and block.top >= low for block in plain)
            return net in outside or mirror(net) in outside or (mirror(net) != net and crosses_plain)

        self.columns = Columns(stack.keepouts)
        items = items_of(needed)
        over = [item for item in items if not in_fields(item[0])]
        for item in sorted(over, key=lambda item: self.span[item[0]][1] - self.span[item[0]][0]):
            low, high = self.span[item[0]]
            near = round(sum(pins[item[0]]) / len(pins[item[0]]) / TRUNK_PITCH) if pins[item[0]] else 0
            self.columns.place(item, low, high, near=near)
        for item in sorted([item for item in items if in_fields(item[0])], key=lambda item: self.span[item[0]]):
            low, high = self.span[item[0]]
            start = max([block.outer + FIELD_CLEAR for block in stack.blocks if block.bottom <= high and block.top >= low] or [0])
            self.columns.place(item, low, high, start=start)
        self.end = self.columns.extent()
        trunks = sum(x is not None for pair in self.columns.x.values() for x in pair)
        print(f"  {trunks} trunks, {len(over)} of {len(items)} over the rows, the fields reach {self.end / 1000:.1f} um from the axis")

    def draw(self, links):
        canvas, span, columns = self.stack.canvas, self.span, self.columns.x
        for net, pair in columns.items():
            for x in pair:
                if x is None:
                    continue
                if net in TOP_PLATES:
                    canvas.box("m4", x - TRUNK // 2, span[net][0], x + TRUNK // 2, span[net][1] + 400)
                else:
                    canvas.box("m3", x - TRUNK // 2, span[net][0], x + TRUNK // 2, span[net][1])
        for channel in self.stack.channels:
            for index, slot in enumerate(channel.slots):
                y = channel.slot_y(index)
                for net in slot:
                    pins = [pin for pin in channel.pins if pin.net == net and channel.track_of(net) == index]
                    trunks = [x for x in columns.get(net, [None, None]) if x is not None]
                    ends = [pin.x for pin in pins] + trunks
                    canvas.box("m2", min(ends) - 300, y - TRACK // 2, max(ends) + 300, y + TRACK // 2)
                    for pin in pins:
                        canvas.box("m1", pin.x - STUB // 2, min(pin.y, y - 160), pin.x + STUB // 2, max(pin.y, y + 160))
                        canvas.via1(pin.x, y)
                    for x in trunks:
                        canvas.via2(x, y)
                        if net in TOP_PLATES:
                            canvas.box("m3", x - 200, y - 250, x + 200, y + 550)
                            canvas.via3(x, y + 300)
        for net, x, y in self.stack.ties:
            column = columns[net][0 if x < 0 else 1]
            canvas.box("m2", min(x, column) - 300, y - TRACK // 2, max(x, column) + 300, y + TRACK // 2)
            canvas.via2(column, y)
        for net, x, y in links:
            column = columns[net][0 if x < 0 else 1]
            canvas.box("m4", min(x, column) - 300, y - 200, max(x, column) + 300, y + 200)
            canvas.via3(column, y)
        for net, y in self.bridges.items():
            left, right = columns[net + "@left"][0], columns[net + "@right"][1]
            canvas.box("m4", left - 300, y - 200, right + 300, y + 200)
            canvas.via3(left, y)
            canvas.via3(right, y)
        for port in self.ports:
            net = port + "@left" if port in self.parts else port
            x = next(x for x in columns[net] if x is not None)
            canvas.labels.append((port, x, span[net][1] - 300))


def write(stack, path):
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell("core")
    for name, boxes in stack.canvas.boxes.items():
        region = db.Region(boxes).merged()
        if name in ("nwell", "nsdm", "psdm", "lvtn", "hvtp", "npc"):
            # Close the small gaps and notches that the marks of neighbouring devices leave
            region = region.sized(200).sized(-200)
        top.shapes(target.layer(*LAYERS[name])).insert(region)
    for text, x, y in stack.canvas.labels:
        top.shapes(target.layer(*LAYERS["m3_label"])).insert(db.Text(text, db.Trans(x, y)))
    path.parent.mkdir(parents=True, exist_ok=True)
    target.write(str(path))
    box = top.bbox()
    print(f"wrote {path.relative_to(ROOT)}: {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um")


def asymmetry(stack):
    """Area of each routing layer that its mirror image lacks, for a look at the symmetry."""
    for name in ("li", "m1", "m2", "m3", "m4"):
        region = db.Region(stack.canvas.boxes[name]).merged()
        flipped = region.transformed(db.Trans(db.Trans.M90))
        print(f"  {name}: {(region ^ flipped).area() / 2e6:.1f} um2 without a mirror image")


def main():
    print("reading", SCHEMATIC.relative_to(ROOT))
    subcircuits = read_subcircuits(SCHEMATIC)
    devices = flatten(subcircuits, "core")
    ports = subcircuits["core"]["pins"]
    print(f"  {sum(d.kind != 'mim' for d in devices)} MOS and {sum(d.kind == 'mim' for d in devices)} MIM devices")

    # A first placement finds which nets stay on one side of the axis
    print("placing rows")
    stack, mims = build(devices)
    c = "xcomparator/"
    right = [low_noise_array(mims, c), integrator_array(mims)]
    classify(stack, [(mirror(net), -1, 0) for array in right for _, nets in array.rows for net in nets if net])
    print(f"  {sum(side == 'left' for side in SIDES.values())} nets on each side alone, "
          f"{sum(side == 'both' for side in SIDES.values())} on both sides")
    stack, mims = build(devices)
    crossing = {net for net, side in SIDES.items() if side == "both" and mirror(net) != net}
    for channel in stack.channels:
        for pin in channel.pins:
            if pin.net in crossing:
                pin.net += "@left" if pin.x < 0 else "@right"
                SIDES[pin.net] = pin.net.partition("@")[2]
    for channel in stack.channels:
        channel.slots = slots_for(channel.nets())

    print("placing capacitor arrays")
    ys, y = [], stack.y
    for array in reversed(right):
        y -= array.size()[1] + 2 * PLATE_MARGIN
        ys.insert(0, y)
        y -= 3000
    links = []
    for array, y in zip(right, ys):
        array.draw(Canvas(), 0, y, links)
    links = [(net, x, y) for net, x, y in links] + [(mirror(net), -x, y) for net, x, y in links]

    print("routing")
    field = Field(stack, links, ports)
    x0 = field.end + FIELD_TO_PLATE + PLATE_MARGIN + STRAP_OUT
    links = []
    for array, y in zip(right, ys):
        array.draw(stack.canvas, x0, y, links)
        mirrored = Array([(size, [mirror(net) if net else None for net in nets]) for size, nets in array.rows], array.name)
        mirrored.draw(stack.canvas.flipped(), x0, y, links)
        units = sum(net is not None for _, nets in array.rows for net in nets)
        print(f"  {array.name}: {units} units and {sum(len(nets) for _, nets in array.rows) - units} dummies a side")
    field.draw(links)
    asymmetry(stack)
    write(stack, OUTPUT)


if __name__ == "__main__":
    main()
