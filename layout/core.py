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

# device currents in mA that the straps are sized for, about 2% over the most that the current-density
# record finds over the operating range. m1 and the bleed peak at ff, 85 C, 1.32 V with the lo 3 dB above
# (3.44 and 2.20 mA), the switches and loads at ff, -20 C, 1.32 V with the lo 3 dB above (0.637 and 1.273 mA),
# the strings at ff and 1.32 V (0.134 mA)
DESIGN_MA = {"m1": 3.5, "m2": 3.5, "m3": 0.65, "m4": 0.65, "m5": 0.65, "m6": 0.65,
             "m7": 2.25, "m8": 2.25, "r1": 1.3, "r2": 1.3, "rs": 0.14, "rl": 0.14}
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


def design(current):
    return sum(DESIGN_MA[name] * share for name, share in current.items())


def add(*currents):
    total = {}
    for current in currents:
        for name, share in current.items():
            total[name] = total.get(name, 0.0) + share
    return total


def metal_width(current, level=2):
    # narrow widths carry a fixed current, wide ones a current per um
    narrow, per_um, least = (0.36, 1.0, 0.16) if level == 1 else (0.6, 2.0, BAR)
    amps = design(current)
    if amps <= DERATE * narrow:
        return least
    return max(math.ceil(amps / (DERATE * per_um) / 0.05) * 0.05, 0.35 if level == 1 else 0.3)


def via_count(current, level):
    each = 1.4 if level == 5 else 0.4
    return max(1, math.ceil(design(current) / (DERATE * each)))


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.pieces = []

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
        count = max(via_count(current, level) for level in range(low, high))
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
        worst = max(strips, key=lambda index: design(self.strip_current(index)))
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
            width = metal_width(current)
            if bridge and b - a > BRIDGE_MIN and a in own and b in own:
                self.bridge(a, b, edge, grow, width, current, where)
                continue
            core.box(METAL[2], a - 0.2, edge, b + 0.2, edge + grow * width)
            if sections and sections[-1][2] == width and sections[-1][1] == a:
                a0, _, _, before = sections[-1]
                sections[-1] = (a0, b, width, current if design(current) > design(before) else before)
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
    width = max(metal_width(current), TRUNK)
    core.box(METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
    core.record(block, net, piece, METAL_NAME[level], current, width=width)
    return width


def build():
    gm = devices("gm")
    quad = devices("quad")
    bleed = devices("bleed")
    load = devices("load")

    m1 = gm["xm1"]
    cex = gm["xcex1"]
    switch = quad["xm3"]
    m7 = bleed["xm7"]
    resistor = load["xr1"]
    strings = {"rs": [f"xrs{k}" for k in range(1, 11)], "rl": [f"xrl{k}" for k in range(1, 19)]}
    assert gm["xm2"] == m1 and gm["xcex2"] == cex and load["xr2"] == resistor and bleed["xm8"] == m7
    assert all(quad[name] == switch for name in ("xm4", "xm5", "xm6"))
    assert all(load[name] == resistor for names in strings.values() for name in names)
    assert len([name for name in load if name.startswith("xr")]) == 2 + sum(len(names) for names in strings.values())

    # each quad row holds two switches split in halves that end on source strips, and the bleed row splits
    # its drains a quarter, a half and a quarter
    assert switch["ng"] % 4 == 0 and m7["ng"] % 4 == 0

    core = Core()
    box, via, stack, label = core.box, core.via, core.stack, core.label

    slot = switch["ng"] // 2
    gm_rows = {side: Row(core, "nmos", m1["w"] / m1["ng"], m1["l"], m1["ng"], [name] * m1["ng"])
               for side, name in ((-1, "m1"), (1, "m2"))}
    quad_owners = {"t_p": ["m3", "m4", "m4", "m3"], "t_n": ["m6", "m5", "m5", "m6"]}
    quad_rows = [Row(core, "nmos", switch["w"] / switch["ng"], switch["l"], 2 * switch["ng"],
                     [quad_owners[net][finger // slot] for finger in range(2 * switch["ng"])])
                 for net in ("t_n", "t_p")]
    # the bleed pair shares one row about a common centre: m7 (t_p) in the middle half of the drains and m8
    # (t_n) in the outer quarters, so that t_p's bar spans half the row and t_n's crosses t_p's strips only
    # on its Metal4 bridge
    bleed_fingers = 2 * m7["ng"]
    bleed_drains = m7["ng"]

    def bleed_device(drain_count):
        return "m7" if bleed_drains // 4 <= drain_count < 3 * bleed_drains // 4 else "m8"

    bleed_owners = [bleed_device(finger // 2) for finger in range(bleed_fingers)]
    bleed_row = Row(core, "pmos", m7["w"] / m7["ng"], m7["l"], bleed_fingers, bleed_owners)

    # the t trunks run just beside the quad
    gm_gap = 1.2
    gm_width = gm_rows[1].width
    trunk_x = snap(quad_rows[0].width / 2 + 1.65)
    assert gm_gap / 2 + 1.0 < trunk_x < gm_gap / 2 + gm_width - 1.0

    # transconductors, cex outside each
    gm_rows[-1].place(-gm_gap / 2 - gm_width, 0)
    gm_rows[1].place(gm_gap / 2, 0)
    height = gm_rows[1].height
    islands = {}
    t_risers = {}
    t_reach = 0
    for side, (g, s, t, name) in {-1: ("g_p", "s_p", "t_p", "m1"), 1: ("g_n", "s_n", "t_n", "m2")}.items():
        row = gm_rows[side]
        outer = row.left if side < 0 else row.right
        inner = row.right if side < 0 else row.left
        sources = range(0, row.fingers + 1, 2)
        drains = range(1, row.fingers + 1, 2)

        # the source bar leaves at the outer end and widens downward, over the gate strap and away from the t strips
        stack_x = snap(outer + side * 1.0)
        source_y = row.bus(sources, 0.3, stack_x, -1, ("gm", s, "source bar"))
        line_y = snap(source_y + BAR / 2 - metal_width({name: 1.0}) - 0.4)
        stack(stack_x, source_y, 2, 5, 0.8, 2)
        core.square(METAL[2], stack_x, source_y, 0.8)
        label(2, s, stack_x, source_y)

        # the t bar widens upward toward the substrate tie and rises beside the quad
        x = side * trunk_x
        t_y = row.bus(drains, height - 0.3, x, 1, ("gm", t, "drain bar"))
        t_risers[side] = snap(t_y + 0.3)
        _, pad_h = core.riser(x, t_risers[side], 2, 3, {name: 1.0}, ("gm", t, "drain bar riser"), rows=2)
        t_reach = max(t_reach, t_risers[side] + pad_h / 2, t_y - 0.1 + metal_width({name: 0.5}))

        # the gate strap drops to a Metal2 line below the source bar at its inner end
        gate_y = row.gate(0, row.fingers - 1, -1)
        drop_x = snap(row.gates[-1][1] - 0.13 if side < 0 else row.gates[0][0] + 0.13)
        box(METAL[1], drop_x - STRIP / 2, gate_y, drop_x + STRIP / 2, line_y - 0.145)
        via(1, drop_x, line_y)

        mim_inner = outer + side * 2.1
        mim_outer = mim_inner + side * cex["w"]
        mim_bottom = snap(height / 2 - cex["l"] / 2)
        core.pcell("cmim", {"w": um(cex["w"]), "l": um(cex["l"])}, min(mim_inner, mim_outer), mim_bottom)
        box(METAL[5], mim_inner, source_y - 0.4, stack_x - side * 0.4, source_y + 0.4)

        # the top plate leaves through a TopMetal1 bridge flush with the plate's inner edge, near the gate strap
        bridge_x = snap(mim_inner + side * 1.22)
        island_y = snap(mim_bottom - 1.5)
        box(METAL[5], bridge_x - 0.5, island_y - 0.5, bridge_x + 0.5, island_y + 0.5)
        islands[side] = (bridge_x, island_y, mim_outer)
        core.square(VIA[5], bridge_x, island_y, 0.42)
        box(METAL[6], mim_inner + side * 0.22, mim_bottom + 0.72, mim_inner + side * 2.22, island_y - 0.7)
        stack(bridge_x, island_y, 2, 5)
        box(METAL[2], bridge_x - PAD / 2, island_y - PAD / 2, bridge_x + PAD / 2, line_y + BAR / 2)
        box(METAL[2], bridge_x + side * PAD / 2, line_y - BAR / 2, drop_x - side * 0.2, line_y + BAR / 2)
        label(2, g, bridge_x, line_y)

    # substrate ties between the transconductors and the quad
    ptap_y = snap(max(height + 0.8, t_reach + 0.3))
    tie_left, tie_right = gm_rows[-1].left, gm_rows[1].right
    core.pcell("ptap1", {"w": um(tie_right - tie_left), "l": "1u"}, tie_left, ptap_y)
    box(METAL[1], tie_left + 0.23, ptap_y + 0.03, tie_right - 0.23, ptap_y + 0.97)
    label(1, "vss", 0, ptap_y + 0.5)

    # quad: t_n row below, t_p row above, gates facing the channel between them
    row_n, row_p = quad_rows
    row_n.place(-row_n.width / 2, ptap_y + 2.2)
    row_p.place(-row_p.width / 2, row_n.top + 2.43)
    out_x = {"out_p": -1.15, "out_n": 1.15}
    out_bars = {}
    tail_y = {}
    for row, tail, t in ((row_p, -1, "t_p"), (row_n, 1, "t_n")):
        drains = {"out_p": [], "out_n": []}
        for index in range(1, row.fingers + 1, 2):
            drains["out_p" if (index - 1) // slot in (0, 3) else "out_n"].append(index)
        sources = list(range(0, row.fingers + 1, 2))
        # row_p's bar widens upward, away from its gates; row_n's downward, toward the substrate tie
        grow = 1 if row is row_p else -1
        tail_y[t] = row.bus(sources, 0.45 if row is row_p else 0.25, tail * trunk_x, grow, ("quad", t, "source bar"))
        # the bar next to the t bar couples more, so the two rows swap their out bars
        inner, outer = ("out_n", "out_p") if row is row_p else ("out_p", "out_n")
        for net, y in ((inner, 1.6 if row is row_p else 1.5), (outer, row.height - 0.5)):
            x = out_x[net]
            ends = [row.strips[index] for index in drains[net]] + [x]
            left = [index for index in drains[net] if row.strips[index] < x]
            right = [index for index in drains[net] if row.strips[index] > x]
            worse = max((add(*[row.strip_current(index) for index in group]) for group in (left, right) if group), key=design)
            width = metal_width(worse)
            out_bars[row, net] = row.bar(drains[net], y, min(ends) - 0.2, max(ends) + 0.2, width)
            where = f"{t} row"
            core.record("quad", net, f"drain bar, {where}", "Metal2", worse, width=width)
            row.record_strips(drains[net], ("quad", net, f"drain strips, {where}"))

    channel_p = snap(row_p.bottom - 0.865)
    channel_n = snap(row_p.bottom - 1.565)
    lines = {"lg_p": channel_p, "lg_n": channel_n}
    for net, y in lines.items():
        box(METAL[2], row_p.left, y - BAR / 2, row_p.right, y + BAR / 2)
        label(2, net, row_p.left + 0.2 if net == "lg_p" else row_p.right - 0.2, y)

    def tab(x, start, net):
        end = lines[net]
        box(METAL[1], x - STRIP / 2, start, x + STRIP / 2, end - (0.145 if end < start else -0.145))
        via(1, x, end)

    last_strip = 4 * slot
    for first, last in ((0, slot - 1), (3 * slot, 4 * slot - 1)):
        row_p.gate(first, last, -1)
        row_n.gate(first, last, 1)
    seg_p = row_p.gate(slot, 3 * slot - 1, -1)
    seg_n = row_n.gate(slot, 3 * slot - 1, 1)
    for index in (1, last_strip - 1):
        tab(row_p.strips[index], seg_p, "lg_p")
    for index in (3, last_strip - 3):
        tab(row_n.strips[index], seg_n, "lg_n")
    for index in (slot + 1, 3 * slot - 1):
        tab(row_p.strips[index], seg_p, "lg_n")
    for index in (slot + 3, 3 * slot - 3):
        tab(row_n.strips[index], seg_n, "lg_p")

    # bleed pair interleaved ABBA; its sources run straight up into the well tie, so no vdd bar crosses the t strips
    bleed_row.place(-bleed_row.width / 2, row_p.top + 1.5)
    assert bleed_row.right > trunk_x + 1.5
    pattern = {"t_p": [], "t_n": []}
    for count, index in enumerate(range(1, bleed_row.fingers + 1, 2)):
        pattern["t_p" if bleed_device(count) == "m7" else "t_n"].append(index)
    # each bleed bar is tapped at its own strip nearest the trunk
    bleed_tap = {side: min((bleed_row.strips[index] for index in pattern[t]), key=lambda x: abs(x - side * trunk_x))
                 for side, t in ((-1, "t_p"), (1, "t_n"))}
    bleed_t = {
        -1: bleed_row.bus(pattern["t_p"], bleed_row.height / 4 + 0.2, bleed_tap[-1], -1,
                          ("bleed", "t_p", "drain bar")),
        1: bleed_row.bus(pattern["t_n"], bleed_row.height * 3 / 4 - 0.2, bleed_tap[1], 1,
                         ("bleed", "t_n", "drain bar"), bridge=True),
    }
    # vbld carries no current, so a short Metal2 stub on the gate strap is enough and keeps clear of the t bars
    bias_y = bleed_row.gate(0, bleed_row.fingers - 1, -1)
    middle = bleed_row.fingers // 2
    stub = bleed_row.strips[middle - 1], bleed_row.strips[middle + 1]
    box(METAL[2], stub[0] - 0.2, bias_y - BAR / 2, stub[1] + 0.2, bias_y + BAR / 2)
    for x in stub:
        via(1, x, bias_y)
    label(2, "vbld", bleed_row.strips[middle], bias_y)

    # t nodes: a trunk each from the transconductor's riser past the quad to the bleed bar
    gm_trunk = {}
    for side, (t, gm_name, bleed_name) in {-1: ("t_p", "m1", "m7"), 1: ("t_n", "m2", "m8")}.items():
        x = side * trunk_x
        switches = {"t_p": {"m3": 1.0, "m4": 1.0}, "t_n": {"m5": 1.0, "m6": 1.0}}[t]
        bleed_y = bleed_t[side] + side * 0.2
        gm_trunk[side] = trunk(core, x, t_risers[side], tail_y[t], {gm_name: 1.0}, ("gm", t, "trunk, transconductor to quad"))
        tap = bleed_tap[side]
        if abs(tap - x) > 0.01:
            # the trunk steps across above the quad and rises into the bleed at the tap
            step_y = snap((row_p.top + bleed_row.bottom) / 2)
            width = trunk(core, x, tail_y[t], step_y, {bleed_name: 1.0}, ("bleed", t, "trunk, quad to bleed"))
            box(METAL[3], min(x, tap) - width / 2, step_y - width / 2, max(x, tap) + width / 2, step_y + width / 2)
            core.record("bleed", t, "trunk, step to the bleed's tap", "Metal3", {bleed_name: 1.0}, width=width)
            trunk(core, tap, step_y, bleed_y, {bleed_name: 1.0}, ("bleed", t, "trunk, into the bleed"))
        else:
            trunk(core, x, tail_y[t], bleed_y, {bleed_name: 1.0}, ("bleed", t, "trunk, quad to bleed"))
        core.riser(x, tail_y[t] + (0.2 if side < 0 else -0.2), 2, 3, switches, ("quad", t, "source bar riser"), rows=2)
        core.riser(tap, bleed_y, 2, 3, {bleed_name: 1.0}, ("bleed", t, "drain bar riser"), rows=2)

    # neutralization: each cn sits beside its t trunk with its top plate on t, so no t wiring leaves
    # the trunk; its bottom plate drops across its own transconductor row and runs below both rows
    # to the far gate's island, away from every t bar
    cn = gm["xcn1"]
    assert gm["xcn2"] == cn
    plate_y = snap(ptap_y + 1.6)
    bottom = min(island[1] for island in islands.values())
    lines = {-1: snap(bottom - 1.3), 1: snap(bottom - 2.3)}
    for side, t in ((-1, "t_p"), (1, "t_n")):
        inner = side * snap(trunk_x + gm_trunk[side] / 2 + 0.3 + 0.6)
        outer = inner + side * cn["w"]
        core.pcell("cmim", {"w": um(cn["w"]), "l": um(cn["l"])}, min(inner, outer), plate_y)
        centre_y = snap(plate_y + cn["l"] / 2)
        x = side * trunk_x
        stack(x, centre_y, 3, 5)
        core.square(METAL[5], x, centre_y, 1.0)
        core.square(VIA[5], x, centre_y, 0.42)
        box(METAL[6], x - side * 0.63, centre_y - 0.82, inner + side * 1.0, centre_y + 0.82)

        # the right tab passes under the left line on Metal4
        tab_x = snap((inner + outer) / 2)
        line_y = lines[side]
        if side < 0:
            box(METAL[5], tab_x - 0.25, line_y - 0.25, tab_x + 0.25, plate_y - 0.3)
        else:
            turn_y = snap(lines[-1] + 0.8)
            box(METAL[5], tab_x - 0.25, turn_y - 0.25, tab_x + 0.25, plate_y - 0.3)
            for y in (turn_y, line_y):
                via(4, tab_x, y)
                core.square(METAL[4], tab_x, y, PAD)
            box(METAL[4], tab_x - 0.25, line_y, tab_x + 0.25, turn_y)
        far_x, far_y, _ = islands[-side]
        box(METAL[5], tab_x + side * 0.35, line_y - 0.25, far_x, line_y + 0.25)
        box(METAL[5], far_x - 0.25, line_y - 0.25, far_x + 0.25, far_y)

    # bleed sources: each strip rises into the well tie and through its own Via1 onto the vdd bus above it
    ntap_y = snap(bleed_row.top + 0.6)
    # the vdd bus keeps to the top of the well tie, away from the t_n bar
    bus_y = snap(ntap_y + 0.65)
    sources = list(range(0, bleed_row.fingers + 1, 2))
    for index in sources:
        x = bleed_row.strips[index]
        box(METAL[1], x - 0.08, bleed_row.top, x + 0.08, ntap_y + 0.5)
        via(1, x, bus_y)
    bleed_row.record_strips(sources, ("bleed", "vdd", "source strips"))
    well_reach = bleed_row.width / 2 + 1.0
    core.pcell("ntap1", {"w": um(2 * well_reach), "l": "1u"}, -well_reach, ntap_y)
    box(METAL[1], -well_reach + 0.23, ntap_y + 0.03, well_reach - 0.23, ntap_y + 0.97)
    box(NWELL, -well_reach - 0.24, bleed_row.bottom - 0.31, well_reach + 0.24, ntap_y + 1.24)

    # resistor rows: every strip the loads' own unit, dummies at both ends of each row shorted to vdd
    strip_w = resistor["w"]
    pitch = snap(strip_w + 0.3)
    params = {"w": um(strip_w), "l": um(resistor["l"]), "b": 0, "ps": "0.18u"}
    probe = core.layout.create_cell("rppd", "SG13_dev", params)
    (low_b, low_t), (high_b, high_t) = sorted({(b[1], b[3]) for b in core.shapes_of(probe, METAL[1])})
    # the PCell draws a bar contact in each head, counted here as square contacts at their pitch
    contacts = math.floor((strip_w - 0.14 + 0.18) / 0.34)
    row_step = 3.55

    def resistor_row(columns, y):
        placed = {}
        for column, name in enumerate(columns):
            x = snap((column - (len(columns) - 1) / 2) * pitch)
            core.pcell("rppd", params, snap(x - strip_w / 2), y)
            placed[name or f"dummy{column}"] = (x, y)
        return placed

    def head(x, y, upper):
        b, t = (high_b, high_t) if upper else (low_b, low_t)
        return x - strip_w / 2 + 0.02, y + b, x + strip_w / 2 - 0.02, y + t

    # loads hang below the vdd strap, out at their lower heads above the bleed's well tie
    load_y = snap(ntap_y + 2.8)
    loads = resistor_row(["", "xr1", "xr2", ""], load_y)
    rs_low, rl_low = strings["rs"][4::-1], strings["rl"][:9]
    rs_high, rl_high = strings["rs"][5:], strings["rl"][17:8:-1]
    lower = [""] + rs_low + rl_low + [""]

    # the strap's worse half carries a column's share of the bleed and every strip that hangs from that half,
    # and the strings sit far enough above the loads for the strap to be as wide as that needs
    half = {"m7": 0.5, "m8": 0.5}
    near = {"r1": 1.0} if loads["xr1"][0] < 0 else {"r2": 1.0}
    near = add(near, *[{device: 1.0} for device, first in (("rs", "xrs1"), ("rl", "xrl1"))
                       if lower.index(first) < (len(lower) - 1) / 2])
    strap_current = add(half, near)
    strap_low = snap(load_y + high_b)
    string_y = snap(max(load_y + 3.65 + 1.4, strap_low + metal_width(strap_current) - low_t))
    strap_high = snap(string_y + low_t)
    upper_y = snap(string_y + row_step)
    placed = resistor_row(lower, string_y)
    dummies = {name: placed.pop(name) for name in list(placed) if name.startswith("dummy")}
    upper = resistor_row([""] + rs_high + rl_high + [""], upper_y)
    dummies.update({f"upper {name}": upper.pop(name) for name in list(upper) if name.startswith("dummy")})
    placed.update(upper)
    strap_half = (len(rs_low) + len(rl_low) + 1) / 2 * pitch + strip_w / 2

    # vdd strap over the loads' upper heads and the strings' lower heads, the pin at its middle
    box(METAL[2], -strap_half, strap_low, strap_half, strap_high)
    label(2, "vdd", 0, (strap_low + strap_high) / 2)

    # dummies: a Metal1 spine over each one shorts its heads, and a via ties it to the strap
    for x, y in list(dummies.values()) + [place for name, place in loads.items() if name.startswith("dummy")]:
        box(METAL[1], x - 0.3, y + low_b, x + 0.3, y + high_t)
        tie_y = y + (high_b + high_t) / 2 if y == load_y else y + (low_b + low_t) / 2
        if y != upper_y:
            via(1, x, tie_y)
    for x, _ in [dummies[name] for name in dummies if name.startswith("upper")]:
        box(METAL[1], x - 0.3, string_y + high_b, x + 0.3, upper_y + low_t)

    # vdd columns beside the loads carry the bleed current from the strap down to the bus over the well tie
    column_in = snap(2 * pitch + 0.6)
    column_out = snap(bleed_row.width / 2 - 1.0)
    inside = [index for index in sources if abs(bleed_row.strips[index]) < column_in]
    outside = [index for index in sources if bleed_row.strips[index] > column_out]
    half_inside = add(*[bleed_row.strip_current(index) for index in inside if bleed_row.strips[index] < 0])
    bus_half = metal_width(half_inside) / 2
    box(METAL[2], -bleed_row.width / 2, bus_y - bus_half, bleed_row.width / 2, bus_y + bus_half)
    for side in (-1, 1):
        box(METAL[2], side * column_in, bus_y - bus_half, side * column_out, strap_low + 0.5)
    core.record("load", "vdd", "columns, strap to the bleed's bus, each", "Metal2", half, width=column_out - column_in)
    for group, piece in ((inside, "between the columns"), (outside, "beyond a column")):
        left = [index for index in group if bleed_row.strips[index] < 0] if piece.startswith("between") else group
        current = add(*[bleed_row.strip_current(index) for index in left])
        core.record("bleed", "vdd", f"bus over the well tie, {piece}", "Metal2", current, width=2 * bus_half)

    core.record("load", "vdd", "strap, worse half", "Metal2", strap_current, width=strap_high - strap_low)

    unit = {"r1": {"r1": 1.0}, "r2": {"r2": 1.0}, "rs": {"rs": 1.0}, "rl": {"rl": 1.0}}
    for name, device, net in (("xr1", "r1", "out_p"), ("xr2", "r2", "out_n")):
        x, y = loads[name]
        x1, y1, x2, y2 = head(x, y, True)
        core.riser(x, (y1 + y2) / 2, 1, 2, unit[device], ("load", "vdd", f"{device} upper head"), rows=1)
        core.record("load", "vdd", f"{device} upper head, contacts", "Cont", unit[device], count=contacts)
        core.record("load", "vdd", f"{device} upper head", "Metal1", unit[device], width=x2 - x1)
        core.record("load", net, f"{device} strip", "rppd", unit[device], width=strip_w)
        core.record("load", net, f"{device} lower head, contacts", "Cont", unit[device], count=contacts)
    for device, first in (("rs", "xrs1"), ("rl", "xrl1")):
        x, y = placed[first]
        x1, y1, x2, y2 = head(x, y, False)
        core.riser(x, (y1 + y2) / 2, 1, 2, unit[device], ("load", "vdd", f"{first[1:]} lower head"), rows=1)
        core.record("load", "vdd", f"{first[1:]} lower head, contacts", "Cont", unit[device], count=contacts)
        core.record("load", "ref" if device == "rs" else "tlo", f"{device} strips, each", "rppd", unit[device], width=strip_w)

    # string joints: neighbours in a row meet on Metal1 at the heads they share, and the rows meet top to bottom
    for device, names in strings.items():
        entry = False
        for a, b in zip(names, names[1:]):
            (xa, ya), (xb, yb) = placed[a], placed[b]
            leave = not entry
            if ya == yb:
                x1, y1, _, y2 = head(min(xa, xb), ya, leave)
                _, _, x4, _ = head(max(xa, xb), ya, leave)
                box(METAL[1], x1, y1, x4, y2)
                entry = leave
            else:
                assert leave and yb > ya
                x1, _, x2, y2 = head(xa, ya, True)
                box(METAL[1], x1, y2 - 0.1, x2, yb + low_b + 0.1)
                entry = False
        net = "ref" if device == "rs" else "tlo"
        core.record("load", net, f"{device} joints, each", "Metal1", unit[device], width=high_t - high_b)
        x, y = placed[names[-1]]
        x1, y1, x2, y2 = head(x, y, not entry)
        via(1, x, (y1 + y2) / 2)
        box(METAL[2], x - 0.4, y1 - 0.05, x + 0.4, y2 + 0.05)
        label(2, net, x, (y1 + y2) / 2)
        core.record("load", net, f"{names[-1][1:]} head, Via1", "Via1", unit[device], count=1)
        core.record("load", net, f"{names[-1][1:]} head, contacts", "Cont", unit[device], count=contacts)

    # out: a Metal3 riser from each load's lower head down to the quad's out bars
    for name, device, net in (("xr1", "r1", "out_p"), ("xr2", "r2", "out_n")):
        x, y = loads[name]
        assert abs(x - out_x[net]) < 1e-6
        x1, y1, x2, y2 = head(x, y, False)
        y = (y1 + y2) / 2
        core.riser(x, y, 1, 3, unit[device], ("load", net, f"{device} lower head"), rows=1)
        core.record("load", net, f"{device} lower head", "Metal1", unit[device], width=x2 - x1)
        first, second = {"out_p": ({"m3": 1.0}, {"m6": 1.0}), "out_n": ({"m4": 1.0}, {"m5": 1.0})}[net]
        trunk(core, x, y, out_bars[row_p, net], unit[device], ("quad", net, "riser, load to t_p row"))
        trunk(core, x, out_bars[row_p, net], out_bars[row_n, net], second, ("quad", net, "riser, t_p row to t_n row"))
        core.riser(x, out_bars[row_p, net], 2, 3, first, ("quad", net, "t_p row drain bar"), rows=1)
        core.riser(x, out_bars[row_n, net], 2, 3, second, ("quad", net, "t_n row drain bar"), rows=1)
        label(2, net, x, out_bars[row_n, net])

    return core


def finish(core, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(path))
    straps = path.with_suffix(".straps.json")
    straps.write_text(json.dumps({"design_ma": DESIGN_MA, "derate": DERATE, "pieces": core.pieces}, indent=1) + "\n")


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/core.gds"
    finish(build(), target)
