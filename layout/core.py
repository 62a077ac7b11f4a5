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

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}

# widths of gate straps, via landings, bars, via pads and trunks
STRIP = 0.26
LANDING = 0.22
BAR = 0.2
PAD = 0.5
TRUNK = 0.3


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


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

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

    def stack(self, x, y, low, high, pad=PAD, count=1):
        offsets = [(k - (count - 1) / 2) * 0.41 for k in range(count)]
        for level in range(low, high):
            for dx in offsets:
                for dy in offsets:
                    self.via(level, x + dx, y + dy)
            if level > low:
                self.square(METAL[level], x, y, pad)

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
    def __init__(self, core, kind, finger_w, length, fingers):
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
        assert len(self.strip_offsets) == fingers + 1 and len(self.gate_offsets) == fingers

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

    def bar(self, strips, y, x1=None, x2=None, width=BAR):
        y = snap(self.bottom + y)
        x1 = self.left if x1 is None else x1
        x2 = self.right if x2 is None else x2
        self.core.box(METAL[2], x1, y - width / 2, x2, y + width / 2)
        # widen the 0.16 um strips only under each via, to keep the strips' coupling low
        for index in strips:
            x = self.strips[index]
            self.core.box(METAL[1], x - LANDING / 2, y - 0.145, x + LANDING / 2, y + 0.145)
            self.core.via(1, x, y)
        return y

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


def build(path):
    gm = devices("gm")
    quad = devices("quad")
    bleed = devices("bleed")
    load = devices("load")

    m1 = gm["xm1"]
    cex = gm["xcex1"]
    switch = quad["xm3"]
    m7 = bleed["xm7"]
    resistor = load["xr1"]
    assert gm["xm2"] == m1 and gm["xcex2"] == cex and load["xr2"] == resistor and bleed["xm8"] == m7
    assert all(quad[name] == switch for name in ("xm4", "xm5", "xm6"))

    # each quad row holds two switches split in halves that end on source strips
    assert switch["ng"] % 4 == 0 and m7["ng"] % 2 == 0

    core = Core()
    box, via, stack, label = core.box, core.via, core.stack, core.label

    gm_rows = {side: Row(core, "nmos", m1["w"] / m1["ng"], m1["l"], m1["ng"]) for side in (-1, 1)}
    quad_rows = [Row(core, "nmos", switch["w"] / switch["ng"], switch["l"], 2 * switch["ng"]) for _ in range(2)]
    bleed_row = Row(core, "pmos", m7["w"] / m7["ng"], m7["l"], 2 * m7["ng"])
    slot = switch["ng"] // 2
    trunk_x = snap(quad_rows[0].width / 2 + 0.8)

    # transconductors, cex outside each
    gm_gap = 1.2
    gm_rows[-1].place(-gm_gap / 2 - gm_rows[-1].width, 0)
    gm_rows[1].place(gm_gap / 2, 0)
    assert gm_rows[1].left < trunk_x < gm_rows[1].right
    height = gm_rows[1].height
    t_bars = {}
    for side, (g, s) in {-1: ("g_p", "s_p"), 1: ("g_n", "s_n")}.items():
        row = gm_rows[side]
        outer = row.left if side < 0 else row.right
        inner = row.right if side < 0 else row.left
        sources = range(0, row.fingers + 1, 2)
        drains = range(1, row.fingers + 1, 2)

        stack_x = snap(outer + side * 1.0)
        reach = stack_x + side * 0.4
        # the source bar carries the whole transconductor current and is not on t, so it can be wide
        source_y = row.bar(sources, 0.6, min(reach, inner), max(reach, inner), 0.5)
        t_bars[side] = row.bar(drains, height - 0.6)
        stack(stack_x, source_y, 2, 5, 0.8, 2)
        core.square(METAL[2], stack_x, source_y, 0.8)
        label(2, s, stack_x, source_y)

        gate_y = row.gate(0, row.fingers - 1, -1)
        for index in range(1, row.fingers, 2):
            via(1, row.strips[index], gate_y)

        mim_inner = outer + side * 2.1
        mim_outer = mim_inner + side * cex["w"]
        mim_bottom = snap(height / 2 - cex["l"] / 2)
        core.pcell("cmim", {"w": um(cex["w"]), "l": um(cex["l"])}, min(mim_inner, mim_outer), mim_bottom)
        box(METAL[5], mim_inner, source_y - 0.4, stack_x - side * 0.4, source_y + 0.4)

        # the top plate leaves through a TopMetal1 bridge flush with the plate's inner edge, near the gate strap
        bridge_x = snap(mim_inner + side * 1.22)
        island_y = snap(mim_bottom - 1.5)
        box(METAL[5], bridge_x - 0.5, island_y - 0.5, bridge_x + 0.5, island_y + 0.5)
        core.square(VIA[5], bridge_x, island_y, 0.42)
        box(METAL[6], mim_inner + side * 0.22, mim_bottom + 0.72, mim_inner + side * 2.22, island_y - 0.7)
        stack(bridge_x, island_y, 2, 5)
        box(METAL[2], bridge_x - PAD / 2, island_y - PAD / 2, bridge_x + PAD / 2, gate_y + BAR / 2)
        box(METAL[2], bridge_x + side * PAD / 2, gate_y - BAR / 2, inner, gate_y + BAR / 2)
        label(2, g, bridge_x, gate_y)

    # substrate ties between the transconductors and the quad
    ptap_y = height + 0.8
    tie_left, tie_right = gm_rows[-1].left, gm_rows[1].right
    core.pcell("ptap1", {"w": um(tie_right - tie_left), "l": "1u"}, tie_left, ptap_y)
    box(METAL[1], tie_left + 0.23, ptap_y + 0.03, tie_right - 0.23, ptap_y + 0.97)
    label(1, "vss", 0, ptap_y + 0.5)

    # quad: t_n row below, t_p row above, gates facing the channel between them
    row_n, row_p = quad_rows
    row_n.place(-row_n.width / 2, ptap_y + 1.8)
    row_p.place(-row_p.width / 2, row_n.top + 2.43)
    out_bars = {}
    for row, tail in ((row_p, -1), (row_n, 1)):
        drains = {"out_p": [], "out_n": []}
        for index in range(1, row.fingers + 1, 2):
            drains["out_p" if (index - 1) // slot in (0, 3) else "out_n"].append(index)
        sources = range(0, row.fingers + 1, 2)
        reach = tail * (trunk_x + TRUNK / 2)
        row.bar(sources, 0.55, min(reach, row.left), max(reach, row.right))
        # the bar next to the t bar couples more, so the two rows swap their out bars
        inner, outer = ("out_n", "out_p") if row is row_p else ("out_p", "out_n")
        out_bars[row, inner] = row.bar(drains[inner], row.height / 2)
        out_bars[row, outer] = row.bar(drains[outer], row.height - 0.55)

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
    assert bleed_row.right > trunk_x + 1.0
    pattern = {"t_p": [], "t_n": []}
    for count, index in enumerate(range(1, bleed_row.fingers + 1, 2)):
        pattern["t_p" if "ABBA"[count % 4] == "A" else "t_n"].append(index)
    bleed_t = {
        -1: bleed_row.bar(pattern["t_p"], bleed_row.height / 4),
        1: bleed_row.bar(pattern["t_n"], bleed_row.height * 3 / 4),
    }
    # vbld carries no current, so a short Metal2 stub on the gate strap is enough and keeps clear of the t bars
    bias_y = bleed_row.gate(0, bleed_row.fingers - 1, -1)
    middle = bleed_row.fingers // 2
    stub = bleed_row.strips[middle - 1], bleed_row.strips[middle + 1]
    box(METAL[2], stub[0] - 0.2, bias_y - BAR / 2, stub[1] + 0.2, bias_y + BAR / 2)
    for x in stub:
        via(1, x, bias_y)
    label(2, "vbld", bleed_row.strips[middle], bias_y)

    ntap_y = snap(bleed_row.top + 0.6)
    for index in range(0, bleed_row.fingers + 1, 2):
        x = bleed_row.strips[index]
        box(METAL[1], x - 0.08, bleed_row.top, x + 0.08, ntap_y + 0.5)
    well_reach = bleed_row.width / 2 + 1.0
    core.pcell("ntap1", {"w": um(2 * well_reach), "l": "1u"}, -well_reach, ntap_y)
    box(METAL[1], -well_reach + 0.23, ntap_y + 0.03, well_reach - 0.23, ntap_y + 0.97)
    box(NWELL, -well_reach - 0.24, bleed_row.bottom - 0.31, well_reach + 0.24, ntap_y + 1.24)
    label(1, "vdd", 0, ntap_y + 0.5)

    # loads: each resistor as two parallel half-width strips, dummy r1 r2 r2 r1 dummy
    strip_w = resistor["w"] / 2
    pitch = strip_w + 1.0
    load_y = snap(ntap_y + 2.85)
    params = {"w": um(strip_w), "l": um(resistor["l"]), "b": 0, "ps": "0.18u"}
    for position in (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5):
        strip = core.pcell("rppd", params, snap(position * pitch - strip_w / 2), load_y)
    pads = sorted({(b[1] + load_y, b[3] + load_y) for b in core.shapes_of(strip, METAL[1])})
    (pad_low, pad_high), (head_low, head_high) = pads
    pad_y = snap((pad_low + pad_high) / 2)
    edge = 2.5 * pitch + strip_w / 2
    box(METAL[1], -edge - 0.55, head_low, edge + 0.55, head_high)
    for side in (-1, 1):
        x = side * (edge + 0.4)
        box(METAL[1], x - 0.15, ntap_y + 0.5, x + 0.15, head_high)
        box(METAL[1], side * 2.5 * pitch, pad_low, x, pad_high)

    # r1 joins its outer strips on Metal2 over r2, r2 joins its inner strips on Metal1 and drops below
    out_x = snap(1.5 * pitch)
    drop_y = snap(pad_low - 0.45)
    box(METAL[2], -out_x - 0.3, pad_y - BAR / 2, out_x + 0.3, pad_y + BAR / 2)
    for x in (-out_x, out_x):
        via(1, x, pad_y)
    box(METAL[1], -0.5 * pitch, pad_low, 0.5 * pitch, pad_high)
    box(METAL[1], -STRIP / 2, drop_y - 0.145, STRIP / 2, pad_high)
    via(1, 0, drop_y)
    box(METAL[2], -0.3, drop_y - BAR / 2, out_x + 0.3, drop_y + BAR / 2)
    label(2, "out_p", -out_x, pad_y)
    label(2, "out_n", out_x, drop_y)
    for net, x, y in (("out_p", -out_x, pad_y), ("out_n", out_x, drop_y)):
        via(2, x, y)
        box(METAL[3], x - TRUNK / 2, out_bars[row_n, net] - 0.25, x + TRUNK / 2, y + 0.25)
        for row in (row_n, row_p):
            via(2, x, out_bars[row, net])

    # t nodes: one short trunk each from the bleed bar through the quad row to the transconductor
    tail_rows = {-1: row_p, 1: row_n}
    for side in (-1, 1):
        x = side * trunk_x
        box(METAL[3], x - TRUNK / 2, t_bars[side] - 0.25, x + TRUNK / 2, bleed_t[side] + 0.25)
        for y in (t_bars[side], bleed_t[side], tail_rows[side].bottom + 0.55):
            via(2, x, y)

    path.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(path))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/core.gds")
