import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vq_layout import Canvas, interdigitated, landing, mim, mos, res_high_po, tap  # noqa: E402

# Coordinates are in branch a's frame, which is placed four times turned by quarters about the
# centre: its tile in the first quadrant, its arm to the right, its side of the tracks and rings
# further right. Only the feeds, the trim roads and the gate-bias string are drawn once.
GAP = 8.0
TAPS = ["t0", "t90", "t180", "t270"]

# tile
R_W = 3.135
R1_L = 6.7
R2_L = 10.1
R2_X = 1.0
# R1 either overlaps the mid spine or clears it by 0.4, since a narrower gap is a met1 notch
R1_X = max(R2_X + R_W + 2.15, 6.65)
INPUT_X = R1_X + R_W + 0.67
CAP_X = INPUT_X + 1.8
C1_SIZE = 6.62
C2_SIZE = 5.78
TILE = 26.0
OUT_ENTRY_X = 3.4
MID_ENTRY_X = 6.0
OUT_EXIT_Y = 13.7
MID_EXIT_Y = 17.3
OUT_JOG = 2.0
MID_JOG = -2.0
TAP_Y = 4.0
SHUNT_W = 3.45
TRIM_Y = -1.0

# arm
ARM_X = GAP + TILE + 2.0
COUPLING = 14.69
NEUTRAL = 2.2
AMP_X = ARM_X + 4.0
AMP_Y = GAP + TAP_Y + COUPLING / 2 + 4.8
AMP_W = 10.0
TAIL_X = AMP_X + 5.0
TAIL_W = 12.0
TAIL_FINGERS = 10
LOAD_W = 5.73
LOAD_L = 5.33
BIAS_X = ARM_X + COUPLING + 2.65
BIAS_L = 63.54

# feeds, tracks and rings, as distances from the centre
FEED = 60.0
NEUTRAL_TRACKS = (64.0, 65.5)
TAIL_TRACKS = (67.5, 69.0)
RINGS = {"vdd": (72.0, 1.0), "vss": (74.0, 1.0), "nbias": (76.0, 0.4), "gate_bias": (78.0, 0.4)}
TRIM_I_ROAD = 81.0
TRIM_Q_ROAD = 83.0
VSS_X = -3.5

# gate-bias string, drawn at its own origin and moved above the rings
STRING_SHIFT = (-30.0, 238.0)


def turned(canvas, k):
    canvas.transform = db.DCplxTrans(1.0, 90.0 * k, False, 0.0, 0.0)


def tile(canvas):
    """R1, R2, C1 and C2 of one branch in the first quadrant, with the crossings to the next tile."""
    g = GAP

    def at(x, y):
        return g + x, g + y

    # second-stage resistor, out at the bottom, mid at the top
    out_pad, mid_pad = res_high_po(canvas, *at(R2_X, 5.0), R_W, R2_L)
    # first-stage resistor, mid at the bottom, input at the top
    mid_pad1, in_pad = res_high_po(canvas, *at(R1_X, 13.0), R_W, R1_L)
    c2_bottom, c2_top = mim(canvas, *at(CAP_X, 8.5), C2_SIZE, C2_SIZE)
    c1_bottom, c1_top = mim(canvas, *at(CAP_X, 17.2), C1_SIZE, C1_SIZE)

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
        canvas.rect("met3", g + CAP_X - 0.9, g + y - 0.3, g + CAP_X, g + y + 0.3)
        landing(canvas, g + CAP_X - 0.65, g + y, "met2", "met3")
        canvas.rect("met2", g, g + y - 0.15, g + CAP_X - 0.4, g + y + 0.15)

    # crossings through the gap to the next tile's bottom edge, turned back into this frame
    for exit_y, entry_x, jog in ((OUT_EXIT_Y, OUT_ENTRY_X, OUT_JOG), (MID_EXIT_Y, MID_ENTRY_X, MID_JOG)):
        canvas.rect("met2", jog - 0.15, g + exit_y - 0.15, g + 0.1, g + exit_y + 0.15)
        canvas.rect("met2", jog - 0.15, g + entry_x - 0.15, jog + 0.15, g + exit_y + 0.15)
        canvas.rect("met2", -g - 0.1, g + entry_x - 0.15, jog + 0.15, g + entry_x + 0.15)


def shunt(canvas):
    """Trim shunt of the branch whose entries come up the right gap, in the centre square."""
    g = GAP
    device = mos(canvas, "n", 3.0, 1.0, SHUNT_W, 0.5, 1)

    # out to the source side, through the entry below the tile
    source = device["source"]
    canvas.rect("met1", source.x1, source.y1, 5.0, source.y2)
    landing(canvas, 4.75, source.cy, "met1", "met2")
    canvas.rect("met2", 4.5, source.cy - 0.15, g + OUT_ENTRY_X + 0.15, source.cy + 0.15)

    # mid to the drain side
    drain = device["drain"]
    canvas.rect("met1", drain.x1, drain.y1, g + MID_ENTRY_X + 0.25, drain.y2)
    landing(canvas, g + MID_ENTRY_X, drain.cy, "met1", "met2")

    # gate out past the arm on met3, then met4 to the trim road
    gate = device["gate"]
    landing(canvas, gate.cx, gate.cy, "met1", "met3")
    canvas.rect("met3", gate.cx - 0.15, TRIM_Y - 0.15, gate.cx + 0.15, gate.cy)
    canvas.rect("met3", gate.cx - 0.15, TRIM_Y - 0.15, g + TILE + 4.0, TRIM_Y + 0.15)
    landing(canvas, g + TILE + 3.7, TRIM_Y, "met3", "met4")

    # substrate tie beside the shunt
    tap(canvas, "p", 1.2, 1.0, SHUNT_W)


def arm(canvas):
    """Coupling capacitor, its amplifier and the amplifier's gate bias resistor, right of the tile.

    The amplifier sits on the capacitor's bottom plate, which is its gate, so the gate line is a
    few micrometres of metal 3. Returns the ends of the lines that leave for the tracks and rings.
    """
    g = GAP
    landing(canvas, g + TILE - 0.5, g + TAP_Y, "met1", "met4")
    plate, top = mim(canvas, ARM_X, g + TAP_Y - COUPLING / 2, COUPLING, COUPLING)
    canvas.rect("met4", g + TILE - 0.75, g + TAP_Y - 0.25, top.x1 + 0.5, g + TAP_Y + 0.25)

    # amplifier: four fingers on a gate bar below, sources to the met2 bus, drains up
    amp = interdigitated(canvas, "n", AMP_X, AMP_Y, AMP_W, 0.15, ["mid", "up", "mid", "up", "mid"],
                         ["bottom"] * 4)
    bar = amp["bottom"]
    gate_x = bar.cx
    landing(canvas, gate_x, bar.cy, "met1", "met3")
    canvas.rect("met3", gate_x - 0.15, plate.y2 - 0.4, gate_x + 0.15, bar.cy)

    # neutralization: top plate on the gate, bottom plate to the opposite drain's line
    n_bottom, n_top = mim(canvas, ARM_X - 1.2, AMP_Y - 3.1, NEUTRAL, NEUTRAL)
    landing(canvas, gate_x, n_top.cy, "met3", "met4")
    canvas.rect("met4", n_top.x2 - 0.2, n_top.cy - 0.15, gate_x, n_top.cy + 0.15)
    neutral_x = n_bottom.cx
    neutral_y = n_bottom.y2 + 1.05
    canvas.rect("met3", neutral_x - 0.25, n_bottom.y2 - 0.3, neutral_x + 0.25, neutral_y + 0.25)
    landing(canvas, neutral_x, neutral_y, "met3", "met4")

    # tail mirror, half of the pair's, its drain joined to the amplifier's sources on met2
    tail = mos(canvas, "n", TAIL_X, AMP_Y, TAIL_W, 0.5, TAIL_FINGERS)
    link_x = AMP_X + 3.5
    canvas.wire("met2", [(amp["mid"].cx, amp["mid"].cy), (link_x, amp["mid"].cy), (link_x, tail["drain"].cy),
                         (TAIL_X + 1.0, tail["drain"].cy)], 0.3)
    landing(canvas, TAIL_X + 1.0, tail["drain"].cy, "met1", "met2")
    tail_y = AMP_Y + 8.0
    landing(canvas, link_x, tail_y, "met2", "met4")

    # nbias from the tail's gate contact, moved left of the first source strip
    nbias = tail["gate"]
    nbias_x = TAIL_X - 0.8
    canvas.rect("met1", nbias_x, nbias.y1 + 0.08, nbias.x2, nbias.y2 - 0.08)
    landing(canvas, nbias_x, nbias.cy, "met1", "met4")

    # substrate tie under the tail, joined to its source bus
    ground = tap(canvas, "p", TAIL_X, AMP_Y - 1.45, tail["diff"].x2 - TAIL_X, vertical=False)
    canvas.rect("met1", TAIL_X, ground.y1, tail["diff"].x2, tail["source"].y2)
    vss_x = tail["diff"].x2 - 1.2
    landing(canvas, vss_x, ground.cy, "met1", "met4")

    # load from vdd to the drain
    drain_pad, vdd_pad = res_high_po(canvas, AMP_X - 1.4, AMP_Y + 16.0, LOAD_W, LOAD_L)
    up = amp["up"]
    canvas.rect("met1", up.x1 + 0.2, up.y1, up.x2 - 0.25, drain_pad.cy)
    drain_x, drain_y = up.cx, up.y2 + 0.3
    landing(canvas, drain_x, drain_y, "met1", "met4")
    landing(canvas, vdd_pad.cx, vdd_pad.cy, "met1", "met4")

    # gate bias resistor down the arm's outer side, its gate end at the plate's corner
    gate_pad, bias_pad = res_high_po(canvas, BIAS_X, plate.y2 - BIAS_L - 0.3, 0.35, BIAS_L)[::-1]
    canvas.rect("met3", plate.x2 - 0.5, plate.y2 - 0.5, BIAS_X + 0.175, plate.y2 - 0.2)
    landing(canvas, BIAS_X + 0.175, plate.y2 - 0.35, "met1", "met3")
    landing(canvas, BIAS_X + 0.175, bias_pad.cy, "met1", "met4")

    return {
        "drain": (drain_x, drain_y),
        "neutral": (neutral_x, neutral_y),
        "tail": (link_x, tail_y),
        "vdd": (vdd_pad.cx, vdd_pad.cy),
        "vss": (vss_x, ground.cy),
        "nbias": (nbias_x, nbias.cy),
        "gate_bias": (BIAS_X + 0.175, bias_pad.cy),
        "label": (up.x2 - 0.4, up.cy),
    }


def radial(canvas, start, x):
    """met4 line from a landing in the arm straight out to x."""
    canvas.wire("met4", [start, (x, start[1])], 0.3)


def track_pair(canvas, inner, outer, split=None):
    """Two tracks up the right side that swap at its top corner: inner on met2, outer on met3.

    Placed four times, each net runs inner along one side and outer along the next, so every line
    sees the same length and the same neighbours. split (low, high) cuts the inner track between
    two nets.
    """
    pieces = [(-outer, inner - 1.0)] if split is None else [(-outer, split[0]), (split[1], inner - 1.0)]
    for low, high in pieces:
        canvas.wire("met2", [(inner, low), (inner, high)], 0.3)
    canvas.wire("met3", [(outer, -inner), (outer, inner)], 0.3)

    # the swap at the top right corner
    landing(canvas, inner, inner - 1.0, "met2", "met3")
    canvas.wire("met3", [(inner, inner - 1.0), (inner, outer)], 0.3)
    landing(canvas, outer, inner, "met2", "met3")


def ring_side(canvas, radius, width):
    canvas.rect("met2", radius - width / 2, -radius - width / 2, radius + width / 2, radius + width / 2)


def branch(canvas, k):
    turned(canvas, k)
    tile(canvas)
    shunt(canvas)
    ends = arm(canvas)

    # the drain leaves up the right side's inner neutralization track, toward the opposite branch;
    # the opposite drain comes in on the same track below it
    neutral_inner, _ = NEUTRAL_TRACKS
    split = (ends["neutral"][1] + 0.25, ends["drain"][1] - 0.25)
    track_pair(canvas, *NEUTRAL_TRACKS, split=split)
    for name in ("drain", "neutral"):
        radial(canvas, ends[name], neutral_inner)
        landing(canvas, neutral_inner, ends[name][1], "met2", "met4")

    tail_inner, _ = TAIL_TRACKS
    track_pair(canvas, *TAIL_TRACKS)
    radial(canvas, ends["tail"], tail_inner)
    landing(canvas, tail_inner, ends["tail"][1], "met2", "met4")

    for name, (radius, width) in RINGS.items():
        ring_side(canvas, radius, width)
        radial(canvas, ends[name], radius)
        landing(canvas, radius, ends[name][1], "met2", "met4")

    canvas.label("met1", TAPS[k], *ends["label"])


def feeds(canvas):
    """bp to tiles a and b, bn to tiles c and d, on met5 outside the arms."""
    x, y = GAP + INPUT_X, GAP + TILE + 1.5
    path = [(x, y), (x, FEED), (-FEED, FEED), (-FEED, x), (-y, x)]
    canvas.wire("met5", path)
    canvas.wire("met5", [(-px, -py) for px, py in path])
    canvas.label("met5", "bp", -30.0, FEED)
    canvas.label("met5", "bn", 30.0, -FEED)


def trims(canvas):
    """vtrim_i joins the shunts of a and c round the bottom, vtrim_q those of b and d round the right."""
    end = GAP + TILE + 3.7
    road = TRIM_I_ROAD
    canvas.wire("met4", [(end, TRIM_Y), (road, TRIM_Y)], 0.3)
    canvas.wire("met4", [(-end, -TRIM_Y), (-road, -TRIM_Y)], 0.3)
    landing(canvas, road, TRIM_Y, "met3", "met4")
    landing(canvas, -road, -TRIM_Y, "met3", "met4")
    canvas.wire("met3", [(road, TRIM_Y), (road, -road), (-road, -road), (-road, -TRIM_Y)], 0.3)
    canvas.label("met3", "vtrim_i", 0.0, -road)

    road = TRIM_Q_ROAD
    canvas.wire("met4", [(-TRIM_Y, end), (-TRIM_Y, road)], 0.3)
    canvas.wire("met4", [(TRIM_Y, -end), (TRIM_Y, -road)], 0.3)
    landing(canvas, -TRIM_Y, road, "met3", "met4")
    landing(canvas, TRIM_Y, -road, "met3", "met4")
    canvas.wire("met3", [(-TRIM_Y, road), (road, road), (road, -road), (TRIM_Y, -road)], 0.3)
    canvas.label("met3", "vtrim_q", road, 0.0)


def centre(canvas):
    """The shunts' substrate ties meet in the centre, and vss leaves downwards to its ring on met4."""
    radius, _ = RINGS["vss"]
    canvas.rect("met1", -1.6, -1.6, 1.6, 1.6)
    landing(canvas, 0.0, 0.0, "met1", "met4", size=1.0)
    canvas.rect("met4", VSS_X - 0.3, -0.3, 0.5, 0.3)
    canvas.rect("met4", VSS_X - 0.3, -radius, VSS_X + 0.3, 0.3)
    landing(canvas, VSS_X, -radius, "met2", "met4")


def gate_bias_string(canvas):
    """vdd, 7 kohm, diode, 2.4 kohm, switch to vss, with the decoupling capacitor, above the rings.

    Drawn in its own coordinates (the switch's tie strip at (50, -149.5)) and shifted into place.
    """
    canvas.transform = db.DCplxTrans(1.0, 0.0, False, *STRING_SHIFT)
    top_resistor = res_high_po(canvas, 50.0, -128.0, 0.35, 7.0)
    diode = mos(canvas, "n", 54.0, -134.0, 6.0, 0.15, 1)
    foot_resistor = res_high_po(canvas, 58.0, -140.0, 0.35, 2.5)
    switch = mos(canvas, "n", 62.0, -146.0, 2.0, 0.15, 1)

    # gate_bias: resistor foot, diode gate and drain, the capacitor
    drain = diode["drain"]
    gate = diode["gate"]
    join_x = 46.0
    canvas.rect("met1", join_x - 0.25, drain.y1, 60.25, drain.y2)
    canvas.rect("met1", 50.0, top_resistor[0].cy, 50.35, drain.y2)
    canvas.rect("met1", gate.x1, gate.y1, gate.x2, drain.y2)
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

    # vss: the switch source, a tie strip, the diode's tie, the capacitor plate
    strap_x = 63.4
    floor = tap(canvas, "p", 50.0, -149.5, 14.0, vertical=False)
    canvas.rect("met1", strap_x - 0.3, floor.y1, strap_x + 0.3, -130.0)
    canvas.rect("met1", switch["source"].x1, switch["source"].y1, strap_x, switch["source"].y2)
    diode_tie = tap(canvas, "p", 55.2, -134.0, 6.0)
    landing(canvas, diode_tie.cx, -131.0, "met1", "met2")
    landing(canvas, strap_x, -131.0, "met1", "met2")
    canvas.rect("met2", diode_tie.cx, -131.15, strap_x, -130.85)
    landing(canvas, strap_x, -139.5, "met1", "met3")
    canvas.rect("met3", strap_x, -139.8, capacitor_bottom.x1 + 0.5, -139.2)

    # down to the rings on met4, over the trim road
    stubs = {"vdd": (50.175, top_resistor[1].cy), "gate_bias": (join_x, drain.cy), "vss": (strap_x, -149.3)}
    for name, (x, y) in stubs.items():
        landing(canvas, x, y, "met1", "met4")
        radius = RINGS[name][0] - STRING_SHIFT[1]
        canvas.wire("met4", [(x, y), (x, radius)], 0.3)
        landing(canvas, x, radius, "met2", "met4")
    canvas.transform = db.DCplxTrans()


def labels(canvas):
    for name in ("vdd", "vss", "nbias"):
        radius, _ = RINGS[name]
        canvas.label("met2", name, radius, 0.0)


def main(path, cell="vq_polyphase"):
    canvas = Canvas(cell)
    for k in range(4):
        branch(canvas, k)
    canvas.transform = db.DCplxTrans()
    centre(canvas)
    feeds(canvas)
    trims(canvas)
    gate_bias_string(canvas)
    labels(canvas)
    canvas.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
