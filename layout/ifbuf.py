"""The drawn IF buffer from the kit's PCells, sizes read from cells/ifbuf.spice."""

import sys
from pathlib import Path

from draw import BAR, METAL, PAD, STRIP, TRUNK, VIA, Drawing, Row, devices, finish, snap, trunk, um

ROOT = Path(__file__).resolve().parent.parent

# device currents in mA that the straps are sized for, a third over the 1.2 mA of a side at typ
DESIGN_MA = {"mf_p": 1.6, "mf_n": 1.6, "mt_p": 1.6, "mt_n": 1.6}


def paired(first, second, fingers):
    # fingers go in pairs on a shared strip, the pairs ABBA from each end so both devices centre on the row
    pattern = [first, second, second, first] * (fingers // 4)
    return [pattern[finger // 2] for finger in range(2 * fingers)]


def build():
    cells = devices("ifbuf")
    follower, tail = cells["xmf_p"], cells["xmt_p"]
    coupling, feed = cells["xcc_p"], cells["xrb_p"]
    assert cells["xmf_n"] == follower and cells["xmt_n"] == tail
    assert cells["xcc_n"] == coupling and cells["xrb_n"] == feed
    assert follower["ng"] % 4 == 0 and tail["ng"] % 4 == 0

    buffer = Drawing("ifbuf", DESIGN_MA)
    box, via, stack, label = buffer.box, buffer.via, buffer.stack, buffer.label

    tails = Row(buffer, "nmos", tail["w"] / tail["ng"], tail["l"], 2 * tail["ng"],
                paired("mt_p", "mt_n", tail["ng"]))
    followers = Row(buffer, "nmos", follower["w"] / follower["ng"], follower["l"], 2 * follower["ng"],
                    paired("mf_p", "mf_n", follower["ng"]))
    tails.place(-tails.width / 2, 0)
    followers.place(-followers.width / 2, tails.top + 2.43)

    def shared(row, name):
        return [index for index in range(1, row.fingers, 2) if row.owners[index] == name]

    tail_outer = list(range(0, tails.fingers + 1, 2))
    follower_outer = list(range(0, followers.fingers + 1, 2))

    # the if trunks sit either side of the centre line
    tap = 1.2
    sides = {-1: ("if_p", "mf_p", "mt_p"), 1: ("if_n", "mf_n", "mt_n")}

    # tail sources drop into the substrate tie, with a vss bar over it
    tie_top = snap(tails.bottom - 0.8)
    vss_y = snap(tie_top - 0.5)
    for index in tail_outer:
        x = tails.strips[index]
        box(METAL[1], x - 0.08, vss_y, x + 0.08, tails.bottom)
    vss_y = tails.bus(tail_outer, vss_y - tails.bottom, 0, -1, ("tail", "vss", "source bar"))
    label(2, "vss", 0, vss_y)

    # tail drains: if_p's bar near the top, if_n's below it
    tail_bar = {}
    for side, y in ((-1, tails.height - 0.4), (1, tails.height - 1.6)):
        net, _, name = sides[side]
        tail_bar[side] = tails.bus(shared(tails, name), y, side * tap, -1, ("tail", net, "drain bar"))

    vtail_y = tails.gate(0, tails.fingers - 1, 1)
    label(1, "vtail", 0, vtail_y)

    # follower sources: if_p's bar low in the row, if_n's high
    follower_bar = {}
    for side, y, grow in ((-1, 0.3, 1), (1, followers.height - 0.3, -1)):
        net, name, _ = sides[side]
        follower_bar[side] = followers.bus(shared(followers, name), y, side * tap, grow,
                                           ("follower", net, "source bar")) + grow * 0.15
        label(2, net, side * tap, follower_bar[side])

    # if trunks from each follower bar down to its tail bar
    for side, (net, follower_name, tail_name) in sides.items():
        x = side * tap
        tail_y = tail_bar[side] - 0.15
        buffer.riser(x, follower_bar[side], 2, 3, {follower_name: 1.0}, ("follower", net, "source bar riser"), rows=2)
        trunk(buffer, x, follower_bar[side], tail_y, {follower_name: 1.0}, ("follower", net, "trunk, follower to tail"))
        buffer.riser(x, tail_y, 2, 3, {tail_name: 1.0}, ("tail", net, "drain bar riser"), rows=2)

    # follower gates: a strap under each run of one device's fingers, a tab down to that device's line
    lines = {"mf_p": snap(followers.bottom - 0.865), "mf_n": snap(followers.bottom - 1.565)}
    start = 0
    for finger in range(1, followers.fingers + 1):
        if finger < followers.fingers and followers.owners[finger] == followers.owners[start]:
            continue
        line_y = lines[followers.owners[start]]
        strap_y = followers.gate(start, finger - 1, -1)
        x = followers.strips[(start + finger) // 2]
        box(METAL[1], x - STRIP / 2, line_y - 0.145, x + STRIP / 2, strap_y)
        via(1, x, line_y)
        start = finger

    # vdd: the follower drains rise to a bar above the row
    rail_y = snap(followers.top + 0.9)
    for index in follower_outer:
        x = followers.strips[index]
        box(METAL[1], x - 0.08, followers.top, x + 0.08, rail_y)
    rail_y = followers.bus(follower_outer, rail_y - followers.bottom, 0, 1, ("follower", "vdd", "drain bar"))
    label(2, "vdd", 0, rail_y)

    # substrate tie ring: a strip under the tails, one above the vdd bar, and an arm at each end
    ring_left = snap(tails.left - 1.8)
    ring_right = snap(tails.right + 1.8)
    top_tie = snap(rail_y + 1.6)
    for y, height in ((tie_top - 2.0, 2.0), (top_tie, 1.0)):
        buffer.pcell("ptap1", {"w": um(ring_right - ring_left), "l": um(height)}, ring_left, y)
        box(METAL[1], ring_left + 0.23, y + 0.03, ring_right - 0.23, y + height - 0.03)
    for x in (ring_left, ring_right - 1.0):
        buffer.pcell("ptap1", {"w": "1u", "l": um(top_tie - tie_top - 0.8)}, x, tie_top + 0.4)
        box(METAL[1], x + 0.08, tie_top - 0.5, x + 0.92, top_tie + 0.5)

    # gate feeds above the tie, vdd at their lower heads and fg at their upper heads
    params = {"w": um(feed["w"]), "l": um(feed["l"]), "b": 0, "ps": "0.18u"}
    probe = buffer.layout.create_cell("rppd", "SG13_dev", params)
    (low_b, low_t), (high_b, high_t) = sorted({(b[1], b[3]) for b in buffer.shapes_of(probe, METAL[1])})
    feed_x = snap(followers.width / 2 + 1.7)
    feed_y = snap(top_tie + 1.0 + 1.0 - low_b)
    lower = snap(feed_y + (low_b + low_t) / 2)
    upper = snap(feed_y + (high_b + high_t) / 2)
    box(METAL[2], -feed_x - PAD / 2, rail_y - BAR / 2, feed_x + PAD / 2, rail_y + BAR / 2)

    # couplings above the feeds, mirrored about the centre line
    gap = 1.5
    mim_bottom = snap(upper + 1.5)
    mim_top = mim_bottom + coupling["l"]
    island_y = snap(mim_top + 1.0)
    for side, (fg, out) in ((-1, ("fg_p", "out_p")), (1, ("fg_n", "out_n"))):
        x = side * feed_x
        buffer.pcell("rppd", params, x - feed["w"] / 2, feed_y)
        via(1, x, lower)
        box(METAL[2], x - PAD / 2, rail_y, x + PAD / 2, lower + PAD / 2)

        # fg line out to the feed, and a trunk up to the feed's upper head
        line_y = lines["mf_p" if side < 0 else "mf_n"]
        near = followers.left if side > 0 else followers.right
        box(METAL[2], near - side * 0.2, line_y - BAR / 2, x + side * PAD / 2, line_y + BAR / 2)
        via(2, x, line_y)
        buffer.square(METAL[2], x, line_y, PAD)
        buffer.square(METAL[3], x, line_y, PAD)
        box(METAL[3], x - TRUNK / 2, line_y, x + TRUNK / 2, upper)
        label(2, fg, near + side * 0.4, line_y)

        # fg takes the top plate, away from the substrate: a TopMetal1 bridge comes down from the plate to a
        # Metal5 island over the feed's upper head
        stack(x, upper, 1, 5)
        box(METAL[5], x - 0.5, upper - 0.5, x + 0.5, upper + 0.5)
        buffer.square(VIA[5], x, upper, 0.42)
        box(METAL[6], x - 1.0, upper - 0.7, x + 1.0, mim_bottom + 0.72)

        inner = side * gap
        outer = inner + side * coupling["w"]
        buffer.pcell("cmim", {"w": um(coupling["w"]), "l": um(coupling["l"])}, min(inner, outer), mim_bottom)

        # the bottom plate (out) leaves upward on Metal5 to a Metal2 pin
        pin_x = snap(inner + side * 1.22)
        box(METAL[5], pin_x - 0.5, mim_top, pin_x + 0.5, island_y + 0.5)
        stack(pin_x, island_y, 2, 5)
        buffer.square(METAL[2], pin_x, island_y, PAD)
        label(2, out, pin_x, island_y)

    return buffer


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/ifbuf.gds"
    finish(build(), target)
