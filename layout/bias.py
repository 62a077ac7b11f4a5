"""The drawn bias block: mirrors, M1's gate bias, LO bias, servo amplifier and power-down switches in rows of the
kit's PCells, with the DC blocks, couplings and filter capacitors beside them, sizes read from cells/bias.spice."""

import sys
from pathlib import Path

from draw import (CONT, METAL, NWELL, PAD, POLY, VIA, Drawing, Row, add, devices, finish, snap, um)

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "bias"

# device currents in mA that the straps are sized for: m1's replica and its feed at 395 uA nominal, the lo
# bias sink at 150 uA, every other mirror device at 100 uA or less, and the iref switch for a reference
# current left on in standby
DESIGN_MA = {"mpr": 0.5, "mref": 0.5, "mls": 0.2, "moff_ref": 0.15,
             "mir": 0.15, "mc1": 0.15, "mpd": 0.15, "mpt": 0.15, "mnt": 0.15, "mrs": 0.15, "mpl": 0.15,
             "mlo": 0.15, "mst": 0.15, "msa": 0.15, "msb": 0.15, "mpa": 0.15, "mpb": 0.15, "mpa2": 0.15,
             "mpb2": 0.15, "mnc": 0.15, "mnc2": 0.15}

# current on each net's vertical line between the rows, where a net carries one
LINE_MA = {
    "vdd": {name: 1.0 for name in ("mpr", "mpd", "mpt", "mpl", "mpa", "mpb", "mpa2", "mpb2")},
    "vss": {name: 1.0 for name in ("mir", "mc1", "mnt", "mrs", "mls", "mst", "mnc", "mnc2", "moff_ref")},
    "pd": {"mc1": 1.0}, "vrep": {"mpr": 1.0}, "vtail": {"mpt": 1.0}, "ref": {"mrs": 1.0},
    "vlo": {"mpl": 1.0}, "tlo": {"mlo": 1.0}, "stail": {"mst": 1.0}, "da": {"mpa": 1.0}, "db": {"mpb": 1.0},
    "dc": {"mpb2": 1.0}, "vbld": {"mpa2": 1.0},
}

# nets joined between the rows and to the capacitors and resistors, in line order from the rows outward
BUS = ["vss", "vdd", "pd", "tlo", "ref", "stail", "da", "db", "dc", "en", "enb", "vtail", "vbld", "vrep",
       "vlo", "vgrf", "cm"]

PORTS = ["vdd", "vss", "iref", "rf_p", "rf_n", "rfi_p", "rfi_n", "g_p", "g_n", "lo_p", "lo_n", "lg_p", "lg_n",
         "out_p", "out_n", "vbld", "vtail", "ref", "tlo", "sret", "en"]

GAP = 0.6
SPACE = 0.3
LINE_PITCH = 0.5


def carried(current):
    return {name: share for name, share in current.items() if name in DESIGN_MA}


class Unit:
    """One PCell of a row: the net on each strip, the device of each finger and the net on each gate."""

    def __init__(self, drawing, kind, size, nets, owners, gates):
        width, length = size
        self.row = Row(drawing, kind, width, length, len(owners), owners)
        self.nets = nets
        self.gates = gates
        # where the outer fingers' gate differs from the inner ones', it is strapped on top
        self.top = {gates[0]} if gates[0] == gates[-1] and len(set(gates)) > 1 else set()
        assert len(nets) == len(owners) + 1 == len(gates) + 1

    def runs(self):
        found = []
        for finger, net in enumerate(self.gates):
            if found and found[-1][2] == net and found[-1][1] == finger - 1:
                found[-1][1] = finger
            else:
                found.append([finger, finger, net])
        return found


def dummy(drawing, kind, size, rail):
    return Unit(drawing, kind, size, [rail, rail], ["dummy"], [rail])


class Group:
    """A row of units on one rail, gates below, drain tracks above, then the tie and the rail bus."""

    def __init__(self, drawing, name, rail, units, pmos=False):
        self.drawing = drawing
        self.name = name
        self.rail = rail
        self.units = units
        self.pmos = pmos
        self.tracks = []

    def place(self, x, y):
        drawing = self.drawing
        box = drawing.box

        # bottom gate runs, joined into clusters of one net; a cluster that holds one of its net's strips
        # is tied to it there and needs no gate track
        bottom = []
        for unit in self.units:
            for first, last, net in unit.runs():
                if net not in unit.top:
                    bottom.append((unit, first, last, net))
        clusters = []
        for entry in bottom:
            if clusters and clusters[-1][-1][3] == entry[3]:
                clusters[-1].append(entry)
            else:
                clusters.append([entry])
        shorted = []
        for cluster in clusters:
            net = cluster[0][3]
            shorted.append(any(net in unit.nets[first:last + 2] for unit, first, last, _ in cluster))
        gate_nets = []
        for cluster, tied in zip(clusters, shorted):
            net = cluster[0][3]
            if not tied and net not in gate_nets:
                gate_nets.append(net)

        # a net on one strip alone, inside the row, needs no track
        count = {}
        for unit in self.units:
            for net in sorted(unit.top) + [net for net in unit.nets if net != self.rail]:
                count[net] = count.get(net, 0) + 1
        drain_nets = [net for net in count if count[net] > 1 or net in BUS or net in PORTS]

        # gate tracks, lowest first
        gate_y = {}
        level = y + 0.3
        for net in gate_nets:
            gate_y[net] = snap(level)
            level += 0.55
        self.bottom = snap(level + 0.45)
        height = max(unit.row.height for unit in self.units)
        self.top = self.bottom + height

        # units left to right on one bottom edge
        left = x
        for unit in self.units:
            unit.row.place(left, self.bottom)
            left = unit.row.right + GAP
        self.left = x
        self.right = left - GAP

        # drain tracks, sized for what they carry
        currents = {net: {} for net in drain_nets}
        for unit in self.units:
            for index, net in enumerate(unit.nets):
                if net in currents:
                    currents[net] = add(currents[net], carried(unit.row.strip_current(index)))
        drain_y = {}
        level = self.top + 0.34
        previous = None
        for net in drain_nets:
            width = drawing.metal_width(currents[net])
            if previous is not None:
                level += previous / 2 + SPACE + width / 2
            drain_y[net] = snap(level)
            previous = width
        tie_y = snap(level + previous / 2 + 0.45)
        self.tie_y = tie_y

        # gates: straps and tabs, ties to own strips, then clusters joined and dropped to their tracks
        cluster_spans = []
        for cluster, tied in zip(clusters, shorted):
            spans = []
            for unit, first, last, net in cluster:
                spans.append(self.gate(unit, first, last, net, -1))
            x1 = min(a for a, _ in spans)
            x2 = max(b for _, b in spans)
            centre = snap(self.bottom - 0.34)
            box(METAL[1], x1, centre - 0.13, x2, centre + 0.13)
            cluster_spans.append((x1, x2))
            if not tied:
                net = cluster[0][3]
                stub = snap((x1 + x2) / 2)
                box(METAL[1], stub - 0.13, gate_y[net] - 0.145, stub + 0.13, centre)
                drawing.via(1, stub, gate_y[net])
                self.track(net, gate_y[net], [stub], {}, 0.2)

        # top tabs rise to their net's track
        landings = {net: [] for net in drain_nets}
        for unit in self.units:
            for first, last, net in unit.runs():
                if net in unit.top:
                    for finger in range(first, last + 1):
                        x1, x2 = self.gate(unit, finger, finger, net, 1)
                        middle = snap((x1 + x2) / 2)
                        box(METAL[1], middle - 0.14, unit.row.top + 0.14, middle + 0.14, drain_y[net] + 0.25)
                        drawing.via(1, middle, drain_y[net])
                        landings[net].append(middle)

        # strips: the rail's up into the tie, the others up to their track
        rail_current = {}
        rail_strips = []
        for unit in self.units:
            row = unit.row
            for index, net in enumerate(unit.nets):
                strip = row.strips[index]
                if net == self.rail:
                    box(METAL[1], strip - 0.08, row.top, strip + 0.08, tie_y + 0.5)
                    drawing.via(1, strip, tie_y + 0.5)
                    rail_strips.append(strip)
                    rail_current = add(rail_current, carried(row.strip_current(index)))
                elif net in drain_y:
                    box(METAL[1], strip - 0.08, row.top, strip + 0.08, drain_y[net])
                    row.landings([index], drain_y[net])
                    landings[net].append(strip)
            for net in dict.fromkeys(unit.nets):
                strips = [index for index, name in enumerate(unit.nets) if name == net]
                loaded = [index for index in strips if carried(row.strip_current(index))]
                if loaded:
                    piece = f"{'/'.join(sorted(set(row.owners)))} at x {row.left:.2f}, {net} strips"
                    self.record_strips(row, loaded, net, piece)
        for net in drain_nets:
            self.track(net, drain_y[net], landings[net], currents[net], drawing.metal_width(currents[net]))

        # tie and rail bus
        tie_left = snap(self.left - 0.5)
        tie_right = snap(self.right + 0.5)
        drawing.pcell("ntap1" if self.pmos else "ptap1", {"w": um(tie_right - tie_left), "l": "1u"}, tie_left, tie_y)
        box(METAL[1], tie_left + 0.23, tie_y + 0.03, tie_right - 0.23, tie_y + 0.97)
        self.rail_current = rail_current
        self.track(self.rail, snap(tie_y + 0.5), rail_strips, rail_current,
                   max(drawing.metal_width(rail_current), 0.4))

        if self.pmos:
            box(NWELL, tie_left - 0.24, self.bottom - 0.31, tie_right + 0.24, tie_y + 1.24)
            box((14, 0), self.left - 0.18, self.bottom - 0.3, self.right + 0.18, self.top + 0.3)
        self.height = snap(tie_y + 1.0 + (0.24 if self.pmos else 0.0) - y)
        return self.height

    def gate(self, unit, first, last, net, side):
        drawing = self.drawing
        row = unit.row
        edge = row.top if side > 0 else row.bottom
        centre = snap(edge + side * 0.34)
        if last > first:
            row.gate(first, last, side)
            x1, x2 = row.gates[first][0], row.gates[last][1]
        else:
            a, b = row.gates[first]
            middle = (a + b) / 2
            half = max(min((b - a) / 2, 1.0), 0.18)
            drawing.box(POLY, middle - half, edge + side * 0.14, middle + half, edge + side * 0.5)
            drawing.square(CONT, middle, centre, 0.16)
            drawing.box(METAL[1], middle - 0.13, centre - 0.13, middle + 0.13, centre + 0.13)
            x1, x2 = middle - 0.13, middle + 0.13
        if side < 0:
            # tie the gate to one of its own strips where the schematic does
            for index in range(first, last + 2):
                if unit.nets[index] == net:
                    strip = row.strips[index]
                    drawing.box(METAL[1], strip - 0.08, centre, strip + 0.08, row.bottom)
                    x1, x2 = min(x1, strip - 0.08), max(x2, strip + 0.08)
                    break
        return x1, x2

    def track(self, net, y, xs, current, width):
        self.tracks.append({"net": net, "y": y, "from": min(xs), "to": max(xs), "current": current, "width": width})

    def record_strips(self, row, strips, net, piece):
        where = (BLOCK, net, f"{self.name}, {piece}")
        row.record_strips(strips, where)


class Bus:
    """Vertical Metal3 lines, one a net, that the rows' Metal2 tracks and the passives' Metal4 lines reach."""

    def __init__(self, drawing, x, groups):
        self.drawing = drawing
        self.x = {}
        self.width = {}
        left = x
        for net in BUS:
            width = max(drawing.metal_width(LINE_MA.get(net, {}), 3), 0.3)
            if net in ("vdd", "vss"):
                width = max(width, 1.2)
            self.x[net] = snap(left + width / 2)
            self.width[net] = width
            left += width + LINE_PITCH
        self.right = left - LINE_PITCH
        self.reach = {net: [] for net in BUS}
        self.groups = groups
        self.metal4 = []

    def rows(self):
        drawing = self.drawing
        for group in self.groups:
            for track in group.tracks:
                net = track["net"]
                y, width = track["y"], track["width"]
                end = self.x.get(net, track["to"])
                if net in self.x:
                    self.reach[net].append(y)
                drawing.box(METAL[2], min(end, track["from"]) - 0.2, y - width / 2, max(end, track["to"]) + 0.2,
                            y + width / 2)
                current = track["current"]
                if current:
                    drawing.record(BLOCK, net, f"{group.name}, {net} track", "Metal2", current, width=width)
                if net in self.x:
                    if current and drawing.via_count(current, 2) > 1:
                        drawing.riser(end, y, 2, 3, current, (BLOCK, net, f"{group.name}, {net} track to line"))
                    else:
                        drawing.via(2, end, y)
                        if current:
                            drawing.record(BLOCK, net, f"{group.name}, {net} track to line", "Via2", current,
                                           count=1)

    def passive(self, net, x, y):
        """A Metal4 line from a passive's pad at x, y to the net's line."""
        drawing = self.drawing
        end = self.x[net]
        shape = (min(x, end) - 0.2, y - 0.15, max(x, end) + 0.2, y + 0.15)
        for other_net, other in self.metal4:
            if other_net != net and not (shape[2] + 0.25 < other[0] or other[2] + 0.25 < shape[0]
                                         or shape[3] + 0.25 < other[1] or other[3] + 0.25 < shape[1]):
                raise ValueError(f"metal4 of {net} at y {y} runs into {other_net}")
        self.metal4.append((net, shape))
        drawing.box(METAL[4], *shape)
        drawing.via(3, end, y)
        self.reach[net].append(y)

    def lines(self):
        drawing = self.drawing
        for net in BUS:
            ys = self.reach[net]
            assert len(ys) >= 2, f"{net} reaches the bus once"
            width = self.width[net]
            x = self.x[net]
            drawing.box(METAL[3], x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
            if net in LINE_MA:
                drawing.record(BLOCK, net, f"{net} line", "Metal3", LINE_MA[net], width=width)


def build():
    bias = devices("bias")
    drawing = Drawing(BLOCK, DESIGN_MA)

    def size(name):
        device = bias[name]
        return device["w"] / device["ng"], device["l"]

    # every gate is drawn on the net that the netlist gives its device
    gate_net = {name: line[2] for name, line in netlist_lines().items()}

    def unit(kind, name, nets, owners=None):
        owners = owners or [name[1:]] * (len(nets) - 1)
        return Unit(drawing, kind, size(name), nets, owners, [gate_net[f"x{owner}"] for owner in owners])

    # the matched devices share a finger width with their dummies
    for first, second in (("xmir", "xmc1"), ("xmnt", "xmrs"), ("xmnt", "xmls"), ("xmpd", "xmpt"),
                          ("xmpd", "xmpl"), ("xmsa", "xmsb"), ("xmnc", "xmnc2"), ("xmpa", "xmpb"),
                          ("xmpa", "xmpa2"), ("xmpa", "xmpb2")):
        assert size(first) == size(second), (first, second)
    assert bias["xmir"]["ng"] == bias["xmc1"]["ng"] == 2
    assert bias["xmsa"]["ng"] == bias["xmsb"]["ng"] == 2
    assert bias["xmnc"]["ng"] == bias["xmnc2"]["ng"] == 4
    assert all(bias[name]["ng"] == 2 for name in ("xmpa", "xmpb", "xmpa2", "xmpb2", "xmpd", "xmpt", "xmnt", "xmrs"))
    assert bias["xmls"]["ng"] == 3 and bias["xmpl"]["ng"] == 1 and bias["xmst"]["ng"] == 1
    assert bias["xmpr"]["ng"] % 2 == 0 and bias["xmref"]["ng"] == 3

    # reference mirror abba, the iref switch beside it
    reference = Group(drawing, "reference", "vss", [
        dummy(drawing, "nmos", size("xmir"), "vss"),
        unit("nmos", "xmir", ["iref", "vss", "pd", "vss", "iref"], ["mir", "mc1", "mc1", "mir"]),
        dummy(drawing, "nmos", size("xmir"), "vss"),
        unit("nmos", "xmoff_ref", ["vss", "iref"]),
    ])

    # tail master and its copies in one diffusion (ls nt nt rs rs ls ls), the servo tail after them
    tail = Group(drawing, "tail", "vss", [
        dummy(drawing, "nmos", size("xmnt"), "vss"),
        unit("nmos", "xmnt", ["tlo", "vss", "vtail", "vss", "ref", "vss", "tlo", "vss"],
             ["mls", "mnt", "mnt", "mrs", "mrs", "mls", "mls"]),
        unit("nmos", "xmst", ["vss", "stail"]),
        dummy(drawing, "nmos", size("xmst"), "vss"),
        unit("nmos", "xmoff_tail", ["vtail", "vss"]),
    ])

    # servo input pair abba (cm outside, ref inside) and its output sink abbaabba
    servo = Group(drawing, "servo", "vss", [
        dummy(drawing, "nmos", size("xmsa"), "vss"),
        unit("nmos", "xmsa", ["da", "stail", "db", "stail", "da"], ["msa", "msb", "msb", "msa"]),
        dummy(drawing, "nmos", size("xmsa"), "vss"),
        dummy(drawing, "nmos", size("xmnc"), "vss"),
        unit("nmos", "xmnc", ["dc", "vss", "vbld", "vss", "dc", "vss", "vbld", "vss", "dc"],
             ["mnc", "mnc2", "mnc2", "mnc", "mnc", "mnc2", "mnc2", "mnc"]),
        dummy(drawing, "nmos", size("xmnc"), "vss"),
    ])

    # m1's replica in single fingers, so that no strip carries two of its fingers, and its switch beside it
    replica = [unit("nmos", "xmref", ["vrep", "sret"]) for _ in range(bias["xmref"]["ng"])]
    replica_group = Group(drawing, "replica", "vss", replica + [unit("nmos", "xmoff_rf", ["vgrf", "vss"])])

    # lo bias replica and its switch, the park chain in one diffusion, and the enable inverter's nmos
    park = bias["xmpark1"]
    assert all(bias[f"xmpark{k}"] == park for k in range(2, 5))
    chain = Group(drawing, "park", "vss", [
        unit("nmos", "xmlo", ["vlo", "tlo"]),
        unit("nmos", "xmoff_lo", ["vlo", "vpark"]),
        unit("nmos", "xmpark1", ["enb", "park3", "park2", "vpark", "vss"], ["mpark4", "mpark3", "mpark2", "mpark1"]),
        unit("nmos", "xmen_n", ["enb", "vss"]),
    ])

    # pmos master and copies: m1's feed in pairs of fingers between the others
    pairs = bias["xmpr"]["ng"] // 2
    feed = [unit("pmos", "xmpr", ["vdd", "vrep", "vdd"]) for _ in range(pairs)]
    others = [unit("pmos", "xmpd", ["vdd", "pd", "vdd"]), unit("pmos", "xmpt", ["vdd", "vtail", "vdd"]),
              unit("pmos", "xmpl", ["vdd", "vlo"])]
    mirror = [dummy(drawing, "pmos", size("xmpd"), "vdd")]
    for k in range(pairs):
        mirror.append(feed[k])
        if k < len(others):
            mirror.append(others[k])
    mirror += [dummy(drawing, "pmos", size("xmpd"), "vdd"),
               unit("pmos", "xmoff_pd", ["pd", "vdd"]), unit("pmos", "xmen_p", ["enb", "vdd"])]
    master = Group(drawing, "master", "vdd", mirror, pmos=True)

    # servo mirrors: a abba with b, and a2 abba with b2 beside them
    loads = Group(drawing, "loads", "vdd", [
        dummy(drawing, "pmos", size("xmpa"), "vdd"),
        unit("pmos", "xmpa", ["da", "vdd", "db", "vdd", "da"], ["mpa", "mpb", "mpb", "mpa"]),
        unit("pmos", "xmpa2", ["vbld", "vdd", "dc", "vdd", "vbld"], ["mpa2", "mpb2", "mpb2", "mpa2"]),
        dummy(drawing, "pmos", size("xmpa"), "vdd"),
        unit("pmos", "xmoff_bld", ["vbld", "vdd"]),
    ], pmos=True)

    groups = [reference, tail, servo, replica_group, master, loads, chain]

    # a device drawn in several units shares its current over all its fingers
    fingers = {}
    for group in groups:
        for item in group.units:
            for owner in item.row.owners:
                fingers[owner] = fingers.get(owner, 0) + 1
    for group in groups:
        for item in group.units:
            item.row.share = {owner: 1 / fingers[owner] for owner in set(item.row.owners)}

    y = 0.0
    for group in groups:
        y += group.place(0.0, y) + 0.6
    # the park chain is the one long row, and the lines pass over its far end
    bus = Bus(drawing, max(group.right for group in groups if group is not chain) + 2.5, groups)
    bus.rows()

    passives(drawing, bias, bus)
    bus.lines()
    labels(drawing, groups, bus)
    return drawing


def netlist_lines():
    found = {}
    for line in (ROOT / "cells/bias.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = [word.lower() for word in words]
    return found


def mim(drawing, size, x, y, above=False, tab=2.0):
    """A cmim at x, y: its top plate on a Metal5 island off its left corner (below, or above), its bottom plate
    on a Metal5 tab out of its left edge; returns both pads on Metal4."""
    drawing.pcell("cmim", {"w": um(size), "l": um(size)}, x, y)
    island_x = snap(x + 1.22)
    island_y = snap(y + size + 1.5 if above else y - 1.5)
    island(drawing, island_x, island_y, y + size - 0.72 if above else y + 0.72)
    drawing.via(4, island_x, island_y)
    drawing.square(METAL[4], island_x, island_y, PAD)
    tab_x, tab_y = snap(x - 1.3), snap(y + tab)
    drawing.box(METAL[5], tab_x - 0.4, tab_y - 0.4, x, tab_y + 0.4)
    drawing.via(4, tab_x, tab_y)
    drawing.square(METAL[4], tab_x, tab_y, PAD)
    return (island_x, island_y), (tab_x, tab_y)


def island(drawing, x, y, plate):
    # a 2 um TopMetal1 bridge flush with the plate's edge down to a Metal5 island 0.4 um off the plate
    drawing.square(METAL[5], x, y, 1.0)
    drawing.square(VIA[5], x, y, 0.42)
    reach = y - 0.7 if plate > y else y + 0.7
    drawing.box(METAL[6], x - 1.0, plate, x + 1.0, reach)


def down(drawing, x, y, net=None, low=2, high=4):
    """From a pad on Metal high down to a Metal low pad, labelled when a net is given."""
    drawing.stack(x, y, low, high)
    drawing.square(METAL[low], x, y, PAD)
    if net:
        drawing.label(low, net, x, y)


def rise(drawing, x, y, high):
    """From an rppd head up to a pad on Metal high."""
    drawing.via(1, x, y)
    for level in range(2, high):
        drawing.via(level, x, y)
    for level in range(2, high + 1):
        drawing.square(METAL[level], x, y, PAD)


def passives(drawing, bias, bus):
    box = drawing.box
    lines = netlist_lines()

    def nets(name):
        return lines[name][1], lines[name][2]

    def resistor(name, x, y):
        device = bias[name]
        params = {"w": um(device["w"]), "l": um(device["l"]), "b": 0, "ps": "0.18u"}
        drawing.pcell("rppd", params, x - device["w"] / 2, y)
        return (x, snap(y - 0.28)), (x, snap(y + device["l"] + 0.28))

    # gate feeds, sense and filter resistors stand in one row, each a step higher than the last, so that
    # every head's Metal4 line to the bus clears the others
    resistor_x = snap(bus.right + 2.0)
    order = ["xrg_p", "xrg_n", "xrsn_p", "xrsn_n", "xrgb"]
    for column, name in enumerate(order):
        heads = resistor(name, snap(resistor_x + column * 2.2), snap(1.0 + column * 1.1))
        for net, (x, y) in zip(sorted(nets(name), key=lambda net: net not in bus.x), heads):
            if net in bus.x:
                rise(drawing, x, y, 4)
                bus.passive(net, x, y)
            else:
                rise(drawing, x, y, 2)
                drawing.label(2, net, x, y)

    # a substrate tie under the resistors
    tie_left = snap(resistor_x - 1.0)
    tie_right = snap(resistor_x + 2.2 * (len(order) - 1) + 1.0)
    drawing.pcell("ptap1", {"w": um(tie_right - tie_left), "l": "1u"}, tie_left, -1.6)
    box(METAL[1], tie_left + 0.23, -1.57, tie_right - 0.23, -0.63)
    rise(drawing, tie_left + 0.6, -1.1, 4)
    bus.passive("vss", tie_left + 0.6, -1.1)

    # filter capacitors in one column, top plates on their nets and bottom plates on vss
    column_x = snap(tie_right + 4.0)
    filters = bias["xcgrf"]["w"]
    for row, name in enumerate(("xcgrf", "xcvt", "xcvlo")):
        assert bias[name]["w"] == bias[name]["l"] == filters
        top, bottom = mim(drawing, filters, column_x, 14.0 + row * (filters + 4.0))
        for net, (x, y) in zip(nets(name), (top, bottom)):
            bus.passive(net, x, y)

    # servo capacitor beside them
    bleed_x = snap(column_x + filters + 5.0)
    size = bias["xcbld"]["w"]
    top, bottom = mim(drawing, size, bleed_x, 20.0)
    for net, (x, y) in zip(nets("xcbld"), (top, bottom)):
        bus.passive(net, x, y)

    # lo couplings: each shunt hangs below its coupling with its island strapped on Metal5 to the coupling's
    # bottom plate, and the lo resistor's upper head joins that plate from the left
    lo_x = snap(bleed_x + size + 6.0)
    lo = bias["xclo_p"]["w"]
    shunt = bias["xcsh_p"]["w"]
    for base, (coupling, shunt_name, feed) in zip((18.0, 50.0), (("xclo_p", "xcsh_p", "xrlo_p"),
                                                               ("xclo_n", "xcsh_n", "xrlo_n"))):
        lo_net, lg_net = nets(coupling)
        assert nets(shunt_name) == (lg_net, "vss")
        top, _ = mim(drawing, lo, lo_x, base, above=True)
        down(drawing, *top, lo_net)

        shunt_x, shunt_y = snap(lo_x + 3.0), snap(base - 10.0)
        drawing.pcell("cmim", {"w": um(shunt), "l": um(shunt)}, shunt_x, shunt_y)
        island_x, island_y = snap(shunt_x + 1.22), snap(shunt_y + shunt + 1.5)
        island(drawing, island_x, island_y, shunt_y + shunt - 0.72)
        box(METAL[5], island_x - 0.5, island_y, island_x + 0.5, base)
        tab_x, tab_y = snap(shunt_x - 1.3), snap(shunt_y + 3.0)
        box(METAL[5], tab_x - 0.4, tab_y - 0.4, shunt_x, tab_y + 0.4)
        drawing.via(4, tab_x, tab_y)
        drawing.square(METAL[4], tab_x, tab_y, PAD)
        bus.passive("vss", tab_x, tab_y)

        vlo_net, feed_lg = nets(feed)
        assert feed_lg == lg_net
        lower, upper = resistor(feed, snap(lo_x - 2.5), snap(base + 2.0 - 0.28 - bias[feed]["l"]))
        rise(drawing, *lower, 4)
        bus.passive(vlo_net, *lower)
        rise(drawing, *upper, 4)
        drawing.via(4, *upper)
        box(METAL[5], upper[0] - 0.4, upper[1] - 0.4, lo_x, upper[1] + 0.4)
        drawing.label(2, lg_net, *upper)

    # rf dc blocks, ports only
    block_x = snap(lo_x + lo + 6.0)
    size = bias["xcb_p"]["w"]
    for base, name in zip((2.0, size + 8.0), ("xcb_p", "xcb_n")):
        top, bottom = mim(drawing, size, block_x, base)
        for net, (x, y) in zip(nets(name), (top, bottom)):
            down(drawing, x, y, net)


def labels(drawing, groups, bus):
    named = {"vdd": "master", "vss": "reference", "iref": "reference", "pd": "reference", "tlo": "tail",
             "ref": "tail", "vtail": "tail", "vbld": "servo", "dc": "servo", "cm": "servo", "sret": "replica",
             "vlo": "park", "enb": "park", "vgrf": "replica", "en": "park"}
    for net, name in named.items():
        group = next(group for group in groups if group.name == name)
        track = next(track for track in group.tracks if track["net"] == net)
        drawing.label(2, net, track["from"], track["y"])


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/bias.gds"
    finish(build(), target)
