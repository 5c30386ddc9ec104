import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vq_layout import Canvas, Rect, interdigitated, landing, mim, mos, res_high_po, tap  # noqa: E402

# ring of four branch tiles, each turned by a quarter about the centre
# tile k holds R1, R2, C1 and C2 of branch k, and its shunt sits in the centre square
GAP = 8.0
TILE = 24.0
BRANCHES = ["a", "b", "c", "d"]
INPUTS = ["bp", "bp", "bn", "bn"]
TRIMS = ["vtrim_i", "vtrim_q", "vtrim_i", "vtrim_q"]

# tile-local positions
OUT_ENTRY_X = 3.4
MID_ENTRY_X = 6.0
OUT_EXIT_Y = 13.7
MID_EXIT_Y = 17.3
OUT_JOG = 2.0
MID_JOG = -2.0
TAP_Y = 4.0
INPUT_X = 10.7
ARM_X = 34.0
ARM_SIZE = 14.0
TRIM_Y = -1.0
FEED_Y = 50.0
VSS_X = -3.5

# outside the ring, in absolute coordinates with the ring's centre at the origin
CENTRE = (0.0, 0.0)
VSS_DROP_Y = -52.0
TRIM_I_ROAD = 54.0
TRIM_I_Y = -56.0
TRIM_Q_ROAD = 58.0
TRIM_Q_TOP = 52.0
TRIM_Q_Y = -58.0
GATE_TRACKS = {"a": -62.0, "b": -64.0, "c": -66.0, "d": -68.0}
GATE_B_TOP = 56.0
GATE_B_X = -62.0
MEANDER_PITCH = 2.5
MEANDER_WIDTH = 1.0
MEANDERS = {"a": (3, 46.0), "c": (5, 40.0), "c_right": (4, 34.0), "d": (5, 29.5), "d_left": (5, -14.0)}

# amplifier block below the ring
LOAD_Y = -73.0
LOAD_LENGTH = 5.33
PAIR_Y = -88.0
PAIR_X = {"ac": -8.0, "bd": 4.19}
PAIR_W = 10.0
TAP_STUB = 3.5
TAIL_Y = -107.0
TAIL_X = -15.95
TAIL_FINGERS = 40
TAIL_W = 12.0
STRAP_X = 49.5
BIAS_Y = {"a": -114.0, "d": -116.5, "c": -119.0, "b": -121.5}
BIAS_LENGTH = 70.0


def turned(canvas, k):
    canvas.transform = db.DCplxTrans(1.0, 90.0 * k, False, *CENTRE)


def tile(canvas):
    """Branch tile in the first quadrant, with the crossings to the next tile."""
    g = GAP

    def at(x, y):
        return g + x, g + y

    # second-stage resistor, out at the bottom, mid at the top
    out_pad, mid_pad = res_high_po(canvas, *at(2.0, 5.0), 2.85, 10.1)
    # first-stage resistor, mid at the bottom, input at the top
    mid_pad1, in_pad = res_high_po(canvas, *at(7.0, 13.0), 2.85, 6.7)
    c2_bottom, c2_top = mim(canvas, *at(12.5, 8.5), 5.5, 5.5)
    c1_bottom, c1_top = mim(canvas, *at(12.5, 17.0), 6.3, 6.3)

    # mid node: spine joining both resistors and the top of C2
    canvas.rect("met1", g + 5.75, g + 9.25, g + 6.25, g + 16.35)
    canvas.rect("met1", mid_pad.x2 - 0.25, g + 15.85, g + 6.25, g + 16.35)
    canvas.rect("met1", g + 5.75, g + 11.25, g + INPUT_X + 0.25, g + 11.75)
    landing(canvas, g + INPUT_X, g + 11.5, "met1", "met4")
    canvas.rect("met4", g + INPUT_X - 0.25, g + 11.25, c2_top.x1 + 0.5, g + 11.75)
    canvas.rect("met2", g + MID_ENTRY_X - 0.15, g, g + MID_ENTRY_X + 0.15, g + 9.5)
    landing(canvas, g + MID_ENTRY_X, g + 9.5, "met1", "met2")

    # input: R1's top and C1's top, out through the tile's top edge on met4
    canvas.rect("met1", in_pad.x2 - 0.35, g + 20.45, g + INPUT_X + 0.25, g + 20.95)
    landing(canvas, g + INPUT_X, g + 20.7, "met1", "met4")
    canvas.rect("met4", g + INPUT_X - 0.25, g + 20.45, c1_top.x1 + 0.5, g + 20.95)
    canvas.rect("met4", g + INPUT_X - 0.25, g + 20.7, g + INPUT_X + 0.25, g + TILE + 1.5)
    landing(canvas, g + INPUT_X, g + TILE + 1.5, "met4", "met5", size=1.6)

    # out node: R2's bottom, the entry from the previous tile, the tap through the right edge
    canvas.rect("met2", g + OUT_ENTRY_X - 0.15, g, g + OUT_ENTRY_X + 0.15, g + TAP_Y)
    landing(canvas, g + OUT_ENTRY_X, g + TAP_Y, "met1", "met2")
    canvas.rect("met1", out_pad.x2 - 0.35, g + TAP_Y - 0.25, g + TILE - 0.25, g + TAP_Y + 0.25)

    # exits to the next tile from the bottom plates of C2 (its out) and C1 (its mid)
    # via2 must stay clear of the capm, so each exit lands on a tab of the plate
    for y in (OUT_EXIT_Y, MID_EXIT_Y):
        canvas.rect("met3", g + 11.6, g + y - 0.3, g + 12.5, g + y + 0.3)
        landing(canvas, g + 11.85, g + y, "met2", "met3")
        canvas.rect("met2", g, g + y - 0.15, g + 12.1, g + y + 0.15)

    # crossings through the gap to the next tile's bottom edge, turned back into this frame
    for exit_y, entry_x, jog in ((OUT_EXIT_Y, OUT_ENTRY_X, OUT_JOG), (MID_EXIT_Y, MID_ENTRY_X, MID_JOG)):
        canvas.rect("met2", jog - 0.15, g + exit_y - 0.15, g + 0.1, g + exit_y + 0.15)
        canvas.rect("met2", jog - 0.15, g + entry_x - 0.15, jog + 0.15, g + exit_y + 0.15)
        canvas.rect("met2", -g - 0.1, g + entry_x - 0.15, jog + 0.15, g + entry_x + 0.15)


def shunt(canvas):
    """Trim shunt of the branch whose entries come up the right gap, in the centre square."""
    g = GAP
    device = mos(canvas, "n", 3.0, 1.0, 3.8, 0.5, 1)

    # out to the source side, through the entry below the tile
    source = device["source"]
    canvas.rect("met1", source.x1, source.y1, 5.0, source.y2)
    landing(canvas, 4.75, source.cy, "met1", "met2")
    canvas.rect("met2", 4.5, source.cy - 0.15, g + OUT_ENTRY_X + 0.15, source.cy + 0.15)

    # mid to the drain side
    drain = device["drain"]
    canvas.rect("met1", drain.x1, drain.y1, g + MID_ENTRY_X + 0.25, drain.y2)
    landing(canvas, g + MID_ENTRY_X, drain.cy, "met1", "met2")

    # gate out to the ring's edge on met3
    gate = device["gate"]
    landing(canvas, gate.cx, gate.cy, "met1", "met3")
    canvas.rect("met3", gate.cx - 0.15, TRIM_Y - 0.15, gate.cx + 0.15, gate.cy)
    canvas.rect("met3", gate.cx - 0.15, TRIM_Y - 0.15, g + TILE + 4.0, TRIM_Y + 0.15)

    # substrate tie beside the shunt
    tap(canvas, "p", 1.2, 1.0, 3.8)


def arm(canvas):
    """Coupling capacitor of the branch's tap, outside the tile's right edge."""
    g = GAP
    landing(canvas, g + TILE - 0.5, g + TAP_Y, "met1", "met4")
    bottom, top = mim(canvas, ARM_X, g + TAP_Y - 6.0, ARM_SIZE, ARM_SIZE)
    canvas.rect("met4", g + TILE - 0.75, g + TAP_Y - 0.25, top.x1 + 0.5, g + TAP_Y + 0.25)
    return bottom


def ring(canvas):
    plates = []
    for k in range(4):
        turned(canvas, k)
        tile(canvas)
        shunt(canvas)
        plate = canvas.transform * db.DBox(*[round(v, 3) for v in vars(arm(canvas)).values()])
        plates.append(Rect(plate.left, plate.bottom, plate.right, plate.top))
    canvas.transform = db.DCplxTrans(1.0, 0.0, False, *CENTRE)

    # the shunts' substrate ties meet in the centre, and vss leaves downwards on met4
    canvas.rect("met1", -1.6, -1.6, 1.6, 1.6)
    landing(canvas, 0.0, 0.0, "met1", "met4", size=1.0)
    canvas.rect("met4", VSS_X - 0.3, -0.3, 0.5, 0.3)
    canvas.rect("met4", VSS_X - 0.3, VSS_DROP_Y, VSS_X + 0.3, 0.3)
    return plates


def feeds(canvas):
    """bp to tiles a and b, bn to tiles c and d, on met5 over the arms."""
    x, y = GAP + INPUT_X, GAP + TILE + 1.5
    path = [(x, y), (x, FEED_Y), (-FEED_Y, FEED_Y), (-FEED_Y, x), (-y, x)]
    canvas.wire("met5", path)
    canvas.wire("met5", [(-px, -py) for px, py in path])
    canvas.label("met5", "bp", -30.0, FEED_Y)
    canvas.label("met5", "bn", 30.0, -FEED_Y)


def trims(canvas):
    """vtrim_i joins the shunts of a and c round the bottom, vtrim_q those of b and d round the right."""
    end = GAP + TILE + 3.7
    landing(canvas, end, TRIM_Y, "met2", "met3")
    landing(canvas, -end, -TRIM_Y, "met2", "met3")
    canvas.wire("met2", [(end, TRIM_Y), (TRIM_I_ROAD, TRIM_Y), (TRIM_I_ROAD, TRIM_I_Y),
                         (-TRIM_I_ROAD, TRIM_I_Y), (-TRIM_I_ROAD, -TRIM_Y), (-end, -TRIM_Y)], 0.3)
    canvas.label("met2", "vtrim_i", 0.0, TRIM_I_Y)

    landing(canvas, -TRIM_Y, end, "met3", "met4")
    landing(canvas, TRIM_Y, -end, "met3", "met4")
    canvas.wire("met4", [(-TRIM_Y, end), (-TRIM_Y, TRIM_Q_TOP), (TRIM_Q_ROAD, TRIM_Q_TOP),
                         (TRIM_Q_ROAD, TRIM_Q_Y), (TRIM_Y, TRIM_Q_Y), (TRIM_Y, -end)], 0.3)
    canvas.label("met4", "vtrim_q", 30.0, TRIM_Q_TOP)


def horizontal_resistor(canvas, x, y, w, l):
    """res_high_po lying along x with its body from (x, y) to (x + l, y + w): left and right pads."""
    saved = canvas.transform
    canvas.transform = saved * db.DCplxTrans(1.0, 270.0, False, x, y + w)
    res_high_po(canvas, 0.0, 0.0, w, l)
    canvas.transform = saved
    return Rect(x - 2.08, y, x + 0.08, y + w), Rect(x + l - 0.08, y, x + l + 2.08, y + w)


def pair(canvas, x):
    """Two amplifiers interdigitated around their common source, finger pairs A C C A."""
    order = "ACCA"
    gates = []
    strips = ["mid"]
    for device in order:
        gates += ["top" if device == "A" else "bottom"] * 2
        strips += ["up" if device == "A" else "down", "mid"]
    return interdigitated(canvas, "n", x, PAIR_Y, PAIR_W, 0.15, strips, gates)


def tails(canvas):
    """Both tail mirrors in one row, their drain strips alternating between the two pairs."""
    strips = []
    for k in range(TAIL_FINGERS + 1):
        if k % 2 == 0:
            strips.append("down")
        else:
            strips.append("up" if (k // 2) % 2 == 0 else "mid")
    return interdigitated(canvas, "n", TAIL_X, TAIL_Y, TAIL_W, 0.5, strips, ["top"] * TAIL_FINGERS)


def amplifiers(canvas):
    pairs = {name: pair(canvas, x) for name, x in PAIR_X.items()}
    row = tails(canvas)

    # tails: ac to the row's upper bus, bd to its middle bus
    # each drop lands on a drain strip of its own tail
    pitch = 0.5 + 0.29
    for name, strip, bus in (("ac", 13, row["up"]), ("bd", 27, row["mid"])):
        x = TAIL_X + strip * pitch + 0.145
        mid = pairs[name]["mid"]
        canvas.rect("met2", x - 0.15, bus.cy, x + 0.15, mid.cy)
        if name == "ac":
            landing(canvas, x, bus.cy, "met1", "met2")

    # loads from vdd to each tap
    loads = {}
    for tap_name, x in (("t180", -27.0), ("t0", -19.0), ("t90", 13.27), ("t270", 21.27)):
        loads[tap_name] = res_high_po(canvas, x, LOAD_Y, 5.73, LOAD_LENGTH)
    vdd = canvas.rect("met1", -27.0, LOAD_Y + LOAD_LENGTH + 1.5, 50.5, LOAD_Y + LOAD_LENGTH + 2.1)
    for bottom, top in loads.values():
        canvas.rect("met1", top.cx - 0.5, top.cy, top.cx + 0.5, vdd.y2)
    canvas.label("met1", "vdd", -20.0, vdd.cy)

    # taps: upper buses straight up, lower buses out to the side and up
    for tap_name, pair_name, bus_name, x, side in (("t0", "ac", "up", -5.0, -1), ("t90", "bd", "up", 5.0, 1),
                                                  ("t180", "ac", "down", -6.5, -1),
                                                  ("t270", "bd", "down", 6.5, 1)):
        bus = pairs[pair_name][bus_name]
        pad = loads[tap_name][0]
        landing(canvas, x, bus.cy, "met1", "met2")
        landing(canvas, pad.cx, pad.cy, "met1", "met2")
        if bus_name == "up":
            # the stub toward the middle matches the longer route of the lower bus
            canvas.wire("met2", [(x - side * TAP_STUB, LOAD_Y - 3.0), (x, LOAD_Y - 3.0), (x, bus.cy)], 1.6)
            canvas.wire("met2", [(x, LOAD_Y - 3.0), (pad.cx, LOAD_Y - 3.0), (pad.cx, pad.cy)], 0.3)
        else:
            canvas.wire("met2", [(x, bus.cy), (pad.cx, bus.cy), (pad.cx, pad.cy)], 0.3)
        canvas.label("met2", tap_name, pad.cx, LOAD_Y - 3.0 if bus_name == "up" else pad.cy - 3.0)

    # substrate: a strip between the pairs and the tails, one under the tails, straps at both ends
    middle = tap(canvas, "p", -STRAP_X, PAIR_Y - 4.5, 2 * STRAP_X, vertical=False)
    bottom = tap(canvas, "p", -STRAP_X, TAIL_Y - 3.0, 2 * STRAP_X + 30.0, vertical=False)
    down = row["down"]
    canvas.rect("met1", -STRAP_X, down.y1, STRAP_X, down.y2)
    for x in (-STRAP_X, STRAP_X - 0.6):
        canvas.rect("met1", x, bottom.y1, x + 0.6, middle.y2)
    canvas.label("met1", "vss", -STRAP_X + 0.3, middle.cy)

    # vss from the ring's centre, on met3 under the gate tracks and over the vdd bus
    landing(canvas, VSS_X, VSS_DROP_Y, "met3", "met4")
    landing(canvas, VSS_X, middle.cy, "met1", "met3")
    canvas.rect("met3", VSS_X - 0.3, middle.cy, VSS_X + 0.3, VSS_DROP_Y)

    # nbias at the tail row's gate bar
    gate = row["top"]
    canvas.label("met1", "nbias", gate.cx, gate.cy)
    return pairs, vdd, bottom


def gate_lines(canvas, plates, pairs):
    """Each coupling capacitor's bottom plate to its amplifier's gate bar, and on to its bias resistor."""
    pads = {"a": pairs["ac"]["top"], "c": pairs["ac"]["bottom"], "b": pairs["bd"]["top"], "d": pairs["bd"]["bottom"]}
    ends = {}
    for name in "abcd":
        pad = pads[name]
        if name in "ab":
            drop = pad.cx
            landing(canvas, drop, pad.cy, "met1", "met3")
        else:
            # the lower bar's pad sits under the upper one's, so its drop steps aside on met2
            drop = pad.cx - 2.0
            landing(canvas, pad.cx, pad.cy, "met1", "met2")
            canvas.rect("met2", drop - 0.15, pad.cy - 0.15, pad.cx, pad.cy + 0.15)
            landing(canvas, drop, pad.cy, "met2", "met3")
        ends[name] = (drop, pad.cy)

    track = GATE_TRACKS
    a_plate, b_plate, c_plate, d_plate = plates
    routes = {
        "a": [(a_plate.x2 - 1.2, a_plate.y1 + 0.5), (a_plate.x2 - 1.2, BIAS_Y["a"])],
        "b": [(b_plate.cx, b_plate.y2 - 0.5), (b_plate.cx, GATE_B_TOP), (GATE_B_X, GATE_B_TOP), (GATE_B_X, BIAS_Y["b"])],
        "c": [(c_plate.x1 + 1.2, c_plate.y1 + 0.5), (c_plate.x1 + 1.2, BIAS_Y["c"])],
        "d": [(d_plate.cx, d_plate.y1 + 0.5), (d_plate.cx, BIAS_Y["d"])],
    }
    for name, points in routes.items():
        canvas.wire("met3", points, 0.3)
        x = points[-1][0] if name != "b" else GATE_B_X
        landing(canvas, x, track[name], "met3", "met4")
        drop, pad_y = ends[name]
        landing(canvas, drop, track[name], "met3", "met4")
        canvas.wire("met4", [(x, track[name]), (drop, track[name])], 0.3)
        canvas.wire("met3", [(drop, track[name]), (drop, pad_y)], 0.3)
    return routes


def meander(canvas, start, lines, length, step):
    """Open met3 serpentine hanging from start, its lines length long, stepped by step (dx, dy).

    It pads the shorter gate lines towards the longest one's capacitance, so the four taps load
    the network alike.
    """
    x, y = start
    dx, dy = step
    along = (0.0, -length) if dx else (length, 0.0)
    points = [(x, y)]
    for k in range(lines):
        x, y = x + dx, y + dy
        points.append((x, y))
        sign = 1 if k % 2 == 0 else -1
        x, y = x + sign * along[0], y + sign * along[1]
        points.append((x, y))
    canvas.wire("met3", points, MEANDER_WIDTH)


def biasing(canvas, routes, ground, vdd):
    """Gate bias: the four 66 kohm resistors, the replica string and its decoupling capacitor."""
    pads = {name: horizontal_resistor(canvas, -BIAS_LENGTH / 2, y - 0.175, 0.35, BIAS_LENGTH)
            for name, y in BIAS_Y.items()}

    # gate ends: a and d on the right, b and c on the left
    for name in "abcd":
        left, right = pads[name]
        x = right.x1 + 0.45 if name in "ad" else left.x2 - 0.45
        landing(canvas, x, left.cy, "met1", "met3")
        canvas.wire("met3", [(routes[name][-1][0], left.cy), (x, left.cy)], 0.3)

    # bias ends joined on met2 under the resistors
    join_y = BIAS_Y["b"] - 2.5
    for name in "abcd":
        left, right = pads[name]
        x = left.x1 + 0.45 if name in "ad" else right.x2 - 0.45
        landing(canvas, x, left.cy, "met1", "met2")
        canvas.rect("met2", x - 0.15, join_y, x + 0.15, left.cy)
    left_x = pads["a"][0].x1 + 0.45
    cluster_x = 46.0
    canvas.rect("met2", left_x - 0.15, join_y - 0.15, cluster_x + 0.15, join_y + 0.15)

    # replica string: vdd, 7 kohm, diode, 2.4 kohm, switch to vss
    top_resistor = res_high_po(canvas, 50.0, -128.0, 0.35, 7.0)
    diode = mos(canvas, "n", 54.0, -134.0, 6.0, 0.15, 1)
    foot_resistor = res_high_po(canvas, 58.0, -140.0, 0.35, 2.5)
    switch = mos(canvas, "n", 62.0, -146.0, 2.0, 0.15, 1)

    # vdd down from the load bus on met2
    landing(canvas, 50.2, vdd.cy, "met1", "met2")
    landing(canvas, 50.175, top_resistor[1].cy, "met1", "met2")
    canvas.rect("met2", 49.9, top_resistor[1].cy, 50.5, vdd.cy)

    # gate_bias: resistor foot, diode gate and drain, the join line, the capacitor
    drain = diode["drain"]
    gate = diode["gate"]
    canvas.rect("met1", cluster_x - 0.25, drain.y1, 60.25, drain.y2)
    canvas.rect("met1", 50.0, top_resistor[0].cy, 50.35, drain.y2)
    canvas.rect("met1", gate.x1, gate.y1, gate.x2, drain.y2)
    canvas.rect("met2", cluster_x - 0.15, drain.cy, cluster_x + 0.15, join_y)
    landing(canvas, cluster_x, drain.cy, "met1", "met2")
    capacitor_bottom, capacitor_top = mim(canvas, 66.0, -140.0, 14.0, 14.0)
    landing(canvas, 60.0, drain.cy, "met1", "met4")
    canvas.rect("met4", 59.75, drain.cy - 0.25, capacitor_top.x1 + 0.5, drain.cy + 0.25)

    # replica source to the foot resistor, foot to the switch
    source = diode["source"]
    canvas.rect("met1", source.x1, source.y1, 58.35, source.y2)
    canvas.rect("met1", 58.0, foot_resistor[1].cy, 58.35, source.y2)
    canvas.rect("met1", 58.0, switch["drain"].y1, switch["drain"].x2, switch["drain"].y2)
    canvas.rect("met1", 58.0, switch["drain"].y1, 58.35, foot_resistor[0].cy)
    canvas.label("met1", "on", switch["gate"].cx, switch["gate"].cy)

    # vss: a strap from the amplifiers' bottom tie, the switch source, a tie strip, the capacitor plate
    strap_x = 63.4
    floor = tap(canvas, "p", 50.0, -149.5, 14.0, vertical=False)
    canvas.rect("met1", strap_x - 0.3, floor.y1, strap_x + 0.3, ground.y2)
    canvas.rect("met1", switch["source"].x1, switch["source"].y1, strap_x, switch["source"].y2)
    diode_tie = tap(canvas, "p", 55.2, -134.0, 6.0)
    landing(canvas, diode_tie.cx, -131.0, "met1", "met2")
    landing(canvas, strap_x, -131.0, "met1", "met2")
    canvas.rect("met2", diode_tie.cx, -131.15, strap_x, -130.85)
    landing(canvas, strap_x, -139.5, "met1", "met3")
    canvas.rect("met3", strap_x, -139.8, capacitor_bottom.x1 + 0.5, -139.2)


def main(path, cell="vq_polyphase"):
    canvas = Canvas(cell)
    plates = ring(canvas)
    feeds(canvas)
    trims(canvas)
    pairs, vdd, ground = amplifiers(canvas)
    routes = gate_lines(canvas, plates, pairs)
    meander(canvas, (47.0, -10.0), *MEANDERS["a"], (MEANDER_PITCH, 0.0))
    meander(canvas, (-47.0, -25.0), *MEANDERS["c"], (-MEANDER_PITCH, 0.0))
    meander(canvas, (-47.0, -25.0), *MEANDERS["c_right"], (MEANDER_PITCH, 0.0))
    meander(canvas, (13.0, -50.0), *MEANDERS["d"], (0.0, -MEANDER_PITCH))
    meander(canvas, (13.0, -50.0), *MEANDERS["d_left"], (0.0, -MEANDER_PITCH))
    biasing(canvas, routes, ground, vdd)
    canvas.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
