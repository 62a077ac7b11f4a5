"""What the block scripts share: the kit's layers, boxes, via stacks and risers, PCell rows and trunks,
and the list of pieces that carry current for the current-density record."""

import json
import math
import os
import re
import sys
from pathlib import Path

kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25)}
METAL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIA_NAME = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}

# widths of gate straps, via landings, bars, via pads and trunks
STRIP = 0.26
LANDING = 0.22
BAR = 0.2
PAD = 0.5
TRUNK = 0.3
VIA_PITCH = 0.41

# share of each limit that a piece may use
DERATE = 0.8
# a bar's stretch between two groups of its own strips longer than this goes up to Metal4, where crossing
# the other strips and gates couples less
BRIDGE_MIN = 3.0
BRIDGE_LEVEL = 4


def microns(text):
    value = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    return float(value.group(1)) * SCALE.get(value.group(2), 1e6)


def devices(name):
    """Each device line of cells/NAME.spice: its parameters in um, ng as a count."""
    found = {}
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = {
            key: int(value) if key == "ng" else microns(value) for key, value in params.items()
        }
    return found


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.3f}u"


def add(*currents):
    total = {}
    for current in currents:
        for name, share in current.items():
            total[name] = total.get(name, 0.0) + share
    return total


class Drawing:
    """One block's layout: its top cell, the kit's PCells in it, and the list of pieces that carry current.

    design_ma names each device's current in mA that the straps are sized for."""

    def __init__(self, name, design_ma):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.design_ma = design_ma
        self.pieces = []

    def design(self, current):
        return sum(self.design_ma[name] * share for name, share in current.items())

    def metal_width(self, current, level=2):
        # narrow widths carry a fixed current, wide ones a current per um
        narrow, per_um, least = (0.36, 1.0, 0.16) if level == 1 else (0.6, 2.0, BAR)
        amps = self.design(current)
        if amps <= DERATE * narrow:
            return least
        return max(math.ceil(amps / (DERATE * per_um) / 0.05) * 0.05, 0.35 if level == 1 else 0.3)

    def via_count(self, current, level):
        each = 1.4 if level == 5 else 0.4
        return max(1, math.ceil(self.design(current) / (DERATE * each)))

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(shape)
        return shape

    def square(self, spec, x, y, size):
        return self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, name, x, y):
        self.top.shapes(self.layer(TEXT[metal])).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, level, x, y):
        self.square(VIA[level], x, y, 0.19)

    def record(self, block, net, piece, layer, current, width=None, count=None):
        entry = {"block": block, "net": net, "piece": piece, "layer": layer,
                 "current": {name: round(share, 6) for name, share in sorted(current.items())}}
        entry["width_um" if width is not None else "count"] = round(width, 3) if width is not None else count
        self.pieces.append(entry)

    def stack(self, x, y, low, high, pad=PAD, count=1):
        offsets = [(k - (count - 1) / 2) * VIA_PITCH for k in range(count)]
        for level in range(low, high):
            for dx in offsets:
                for dy in offsets:
                    self.via(level, x + dx, y + dy)
            if level > low:
                self.square(METAL[level], x, y, pad)

    def riser(self, x, y, low, high, current, where, rows=None):
        # via arrays from metal low up to metal high, padded on every level; at most 3 rows,
        # since larger arrays need wider spacing (V1.b1)
        block, net, piece = where
        count = max(self.via_count(current, level) for level in range(low, high))
        rows = rows or min(3, max(1, round(math.sqrt(count))))
        columns = math.ceil(count / rows)
        half_x = (columns - 1) / 2 * VIA_PITCH + 0.095
        half_y = (rows - 1) / 2 * VIA_PITCH + 0.095
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    self.via(level, x + (column - (columns - 1) / 2) * VIA_PITCH, y + (row - (rows - 1) / 2) * VIA_PITCH)
            self.record(block, net, f"{piece}, via array", VIA_NAME[level], current, count=columns * rows)
        for level in range(low, high + 1):
            margin = 0.05 if level == 1 else 0.1
            self.box(METAL[level], x - half_x - margin, y - half_y - margin, x + half_x + margin, y + half_y + margin)
        return 2 * (half_x + 0.1), 2 * (half_y + 0.1)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def shapes_of(self, cell, spec):
        boxes = set()
        found = cell.begin_shapes_rec(self.layer(spec))
        while not found.at_end():
            box = found.shape().dbbox().transformed(found.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            found.next()
        return sorted(boxes)


class Row:
    def __init__(self, core, kind, finger_w, length, fingers, owners):
        self.core = core
        self.height = finger_w
        self.fingers = fingers
        self.params = {"w": um(finger_w * fingers), "l": um(length), "ng": fingers}
        self.cell = core.layout.create_cell(kind, "SG13_dev", self.params)
        active = max(core.shapes_of(self.cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.origin = active[:2]
        self.width = active[2] - active[0]
        self.strip_offsets = sorted({
            round((b[0] + b[2]) / 2 - active[0], 3)
            for b in core.shapes_of(self.cell, METAL[1])
            if b[3] - b[1] > finger_w / 2
        })
        self.gate_offsets = sorted({
            (round(b[0] - active[0], 3), round(b[2] - active[0], 3)) for b in core.shapes_of(self.cell, POLY)
        })
        contacts = core.shapes_of(self.cell, CONT)
        self.contacts = min(
            sum(1 for b in contacts if abs((b[0] + b[2]) / 2 - active[0] - offset) < 0.01)
            for offset in self.strip_offsets
        )
        assert len(self.strip_offsets) == fingers + 1 and len(self.gate_offsets) == fingers
        # owners[i] names the device of finger i, whose current it carries in equal share
        self.owners = owners
        self.share = {name: 1 / owners.count(name) for name in set(owners)}

    def strip_current(self, index):
        current = {}
        for finger in (index - 1, index):
            if 0 <= finger < self.fingers:
                current = add(current, {self.owners[finger]: self.share[self.owners[finger]]})
        return current

    def place(self, x, y):
        core = self.core
        self.left = snap(x)
        self.bottom = snap(y)
        self.right = self.left + self.width
        self.top = self.bottom + self.height
        instance = db.DTrans(db.DVector(self.left - self.origin[0], self.bottom - self.origin[1]))
        core.top.insert(db.DCellInstArray(self.cell.cell_index(), instance))
        self.strips = [self.left + offset for offset in self.strip_offsets]
        self.gates = [(self.left + a, self.left + b) for a, b in self.gate_offsets]
        return self

    def landings(self, strips, y):
        # widen the 0.16 um strips only under each via, to keep the strips' coupling low
        for index in strips:
            x = self.strips[index]
            self.core.box(METAL[1], x - LANDING / 2, y - 0.145, x + LANDING / 2, y + 0.145)
            self.core.via(1, x, y)

    def bar(self, strips, y, x1=None, x2=None, width=BAR):
        y = snap(self.bottom + y)
        x1 = self.left if x1 is None else x1
        x2 = self.right if x2 is None else x2
        self.core.box(METAL[2], x1, y - width / 2, x2, y + width / 2)
        self.landings(strips, y)
        return y

    def record_strips(self, strips, where):
        block, net, piece = where
        worst = max(strips, key=lambda index: self.core.design(self.strip_current(index)))
        current = self.strip_current(worst)
        piece = f"{piece}, worst of {len(strips)}"
        self.core.record(block, net, piece, "Metal1", current, width=0.16)
        self.core.record(block, net, f"{piece}, contacts", "Cont", current, count=self.contacts)
        self.core.record(block, net, f"{piece}, Via1", "Via1", current, count=1)

    def bus(self, strips, y, tap, grow, where, bridge=False):
        # a Metal2 bar that widens, away from its fixed edge, only where the strips' current adds up on its way to tap
        core = self.core
        block, net, piece = where
        y = snap(self.bottom + y)
        self.landings(strips, y)
        edge = y - grow * BAR / 2
        own = {self.strips[index] for index in strips}
        points = sorted(own | {tap})
        sections = []
        for a, b in zip(points, points[1:]):
            far = [index for index in strips if (self.strips[index] <= a if b <= tap else self.strips[index] >= b)]
            current = add(*[self.strip_current(index) for index in far])
            width = core.metal_width(current)
            if bridge and b - a > BRIDGE_MIN and a in own and b in own:
                self.bridge(a, b, edge, grow, width, current, where)
                continue
            core.box(METAL[2], a - 0.2, edge, b + 0.2, edge + grow * width)
            if sections and sections[-1][2] == width and sections[-1][1] == a:
                a0, _, _, before = sections[-1]
                sections[-1] = (a0, b, width, current if core.design(current) > core.design(before) else before)
            else:
                sections.append((a, b, width, current))
        for a, b, width, current in sections:
            core.record(block, net, f"{piece}, x {a:.2f} to {b:.2f}", "Metal2", current, width=width)
        self.record_strips(strips, (block, net, piece.replace("bar", "strips")))
        return y

    def bridge(self, a, b, edge, grow, width, current, where):
        # the bar's stretch between two groups of its own strips, on Metal4 over the other strips and gates
        core = self.core
        block, net, piece = where
        middle = edge + grow * width / 2
        ends = []
        for x, inward in ((a, 1), (b, -1)):
            pad_w, _ = core.riser(x + inward * 0.5, middle, 2, BRIDGE_LEVEL, current,
                                  (block, net, f"{piece}, bridge end at x {x:.2f}"), rows=2)
            core.box(METAL[2], x - inward * 0.2, edge, x + inward * (0.5 + pad_w / 2), edge + grow * width)
            ends.append(x + inward * 0.5)
        core.box(METAL[BRIDGE_LEVEL], ends[0], middle - width / 2, ends[1], middle + width / 2)
        core.record(block, net, f"{piece}, bridge, x {a:.2f} to {b:.2f}", METAL_NAME[BRIDGE_LEVEL], current,
                    width=width)

    def gate(self, first, last, side):
        core = self.core
        x1, x2 = self.gates[first][0], self.gates[last][1]
        edge = self.top if side > 0 else self.bottom
        core.box(POLY, x1, edge + side * 0.14, x2, edge + side * 0.50)
        centre = snap(edge + side * 0.34)
        for index in range(first + 1, last + 1):
            core.square(CONT, self.strips[index], centre, 0.16)
        core.box(METAL[1], x1, centre - STRIP / 2, x2, centre + STRIP / 2)
        return centre


def trunk(core, x, y1, y2, current, where, level=3):
    block, net, piece = where
    width = max(core.metal_width(current), TRUNK)
    core.box(METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
    core.record(block, net, piece, METAL_NAME[level], current, width=width)
    return width



def finish(drawing, path):
    """Write the GDS and, beside it, the pieces that carry current with the currents they are sized for."""
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    straps = path.with_suffix(".straps.json")
    straps.write_text(json.dumps({"cell": drawing.top.name, "design_ma": drawing.design_ma, "derate": DERATE,
                                  "pieces": drawing.pieces}, indent=1) + "\n")
