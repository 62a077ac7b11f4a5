"""The drawn core: transconductors, quad, bleed pair and loads from the kit's PCells, sizes read from the
cells' netlists."""

import math
import sys
from pathlib import Path

from draw import (BAR, METAL, NWELL, PAD, STRIP, VIA, Drawing, Row, add, devices, finish, snap, trunk, um)

ROOT = Path(__file__).resolve().parent.parent

# device currents in mA that the straps are sized for, about 2% over the most that the current-density
# record finds over the operating range. m1 and the bleed peak at ff, 85 C, 1.32 V with the lo 3 dB above
# (3.44 and 2.20 mA), the switches and loads at ff, -20 C, 1.32 V with the lo 3 dB above (0.637 and 1.273 mA),
# the strings at ff and 1.32 V (0.134 mA)
DESIGN_MA = {"m1": 3.5, "m2": 3.5, "m3": 0.65, "m4": 0.65, "m5": 0.65, "m6": 0.65,
             "m7": 2.25, "m8": 2.25, "r1": 1.3, "r2": 1.3, "rs": 0.14, "rl": 0.14}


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

    core = Drawing("core", DESIGN_MA)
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
        line_y = snap(source_y + BAR / 2 - core.metal_width({name: 1.0}) - 0.4)
        stack(stack_x, source_y, 2, 5, 0.8, 2)
        core.square(METAL[2], stack_x, source_y, 0.8)
        label(2, s, stack_x, source_y)

        # the t bar widens upward toward the substrate tie and rises beside the quad
        x = side * trunk_x
        t_y = row.bus(drains, height - 0.3, x, 1, ("gm", t, "drain bar"))
        t_risers[side] = snap(t_y + 0.3)
        _, pad_h = core.riser(x, t_risers[side], 2, 3, {name: 1.0}, ("gm", t, "drain bar riser"), rows=2)
        t_reach = max(t_reach, t_risers[side] + pad_h / 2, t_y - 0.1 + core.metal_width({name: 0.5}))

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
            worse = max((add(*[row.strip_current(index) for index in group]) for group in (left, right) if group), key=core.design)
            width = core.metal_width(worse)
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
    string_y = snap(max(load_y + 3.65 + 1.4, strap_low + core.metal_width(strap_current) - low_t))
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
    bus_half = core.metal_width(half_inside) / 2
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


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/core.gds"
    finish(build(), target)
