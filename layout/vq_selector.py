import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vq_layout import (Canvas, Rect, gate_row, isolated_pwell, landing, low_threshold, mim, mos,  # noqa: E402
                       res_high_po, tap)

PITCH = 20.0
COLUMNS = [27.0 + k * PITCH for k in range(4)]
TAPS = ["t0", "t90", "t180", "t270"]

HOLD_Y = 16.0
BAND_X = COLUMNS[0] - 1.0
BAND_Y = 35.0
BAND_W = 62.0
BAND_L = 8.1
PASS_Y = 46.0
COUPLE_Y = 56.0
COUPLE_SIDE = 15.0
BIAS_Y = 57.0
VSEL_Y = 80.0
COMMON_BIAS_X = COLUMNS[0] - 12.0
SELECT_TRACKS = [10.6, 11.4, 12.2, 13.0]
LOGIC_TRACKS = {"i_data": -2.0, "q_data": -2.8, "i_n": -3.6, "q_n": -4.4, "mute": -5.2,
                "quiet": -6.0, "cal_error": -6.8, "pd": -7.6, "done": -8.4, "en": -9.2}
VSS_Y = 14.6
VDD_Y = 9.5
BOTTOM_Y = -12.0
LOGIC_VSS_X = 1.8
LOGIC_LEFT = 0.0
LOGIC_RIGHT = 40.0
FOLLOWER_X = 112.0
SERIES_COUNT = 12
SERIES_PITCH = 7.6
DUMMIES = [COLUMNS[0] - PITCH, COLUMNS[3] + PITCH]


def resistor(canvas, x, y, w, l):
    """res_high_po with its terminal pads widened on met1 to take a landing."""
    pads = res_high_po(canvas, x, y, w, l)
    wide = []
    for pad in pads:
        grow = max(0.0, (0.5 - (pad.x2 - pad.x1)) / 2)
        wide.append(canvas.box("met1", pad.grown(grow, 0.0)))
    return wide


def main(path):
    canvas = Canvas("vq_selector")

    # decoder and mute
    gates = [
        (["i_data"], 0.5, 1.0, False, "i_n"),
        (["q_data"], 0.5, 1.0, False, "q_n"),
        (["cal_error", "pd"], 0.5, 1.0, False, "quiet"),
        (["quiet", "en", "done"], 1.5, 1.0, True, "mute"),
        (["i_data", "q_data", "mute"], 1.0, 4.0, False, "select0"),
        (["i_data", "q_n", "mute"], 1.0, 4.0, False, "select90"),
        (["i_n", "q_n", "mute"], 1.0, 4.0, False, "select180"),
        (["i_n", "q_data", "mute"], 1.0, 4.0, False, "select270"),
    ]
    placed, logic_vss, logic_vdd = gate_row(canvas, 3.0, [g[:4] for g in gates], 1.5, 4.0, gap=1.2)

    # logic tracks on met3 below the row, inputs dropped from each pad on met2
    for name, y in LOGIC_TRACKS.items():
        canvas.rect("met3", LOGIC_LEFT, y - 0.15, LOGIC_RIGHT, y + 0.15)
    for (inputs, _, _, _, output), (pads, link) in zip(gates, placed):
        for name, pad in zip(inputs, pads):
            landing(canvas, pad.cx, pad.cy, "met1", "met2")
            y = LOGIC_TRACKS[name]
            canvas.rect("met2", pad.cx - 0.1, y, pad.cx + 0.1, pad.cy)
            landing(canvas, pad.cx, y, "met2", "met3")
        x_out = link.x2 - 0.16
        landing(canvas, x_out, link.cy, "met1", "met2")
        if output in LOGIC_TRACKS:
            y = LOGIC_TRACKS[output]
            canvas.rect("met2", x_out - 0.1, y, x_out + 0.1, link.cy)
            landing(canvas, x_out, y, "met2", "met3")
        else:
            k = int(output.replace("select", "")) // 90
            y = SELECT_TRACKS[k]
            canvas.rect("met2", x_out - 0.1, link.cy, x_out + 0.1, y)
            landing(canvas, x_out, y, "met2", "met3")
            canvas.rect("met3", x_out - 0.2, y - 0.15, COLUMNS[k] + PITCH / 2 + 0.25, y + 0.15)
    for name in ("i_data", "q_data", "cal_error", "pd", "done", "en"):
        canvas.label("met3", name, LOGIC_LEFT + 0.3, LOGIC_TRACKS[name])
    # vss strap on met2 under the hold capacitors
    canvas.rect("met2", LOGIC_LEFT, VSS_Y - 0.5, DUMMIES[1] + 1.5, VSS_Y + 0.5)
    canvas.label("met2", "vss", LOGIC_LEFT + 0.5, VSS_Y)
    canvas.rect("met1", LOGIC_VSS_X - 0.3, BOTTOM_Y - 0.3, LOGIC_VSS_X + 0.3, VSS_Y + 0.3)
    landing(canvas, LOGIC_VSS_X, VSS_Y, "met1", "met2")
    canvas.rect("met1", LOGIC_VSS_X - 0.3, logic_vss.y1, logic_vss.x1 + 0.5, logic_vss.y2)
    landing(canvas, LOGIC_VSS_X, BOTTOM_Y, "met1", "met2")

    # follower's coupling capacitor under the row, its top plate the common node
    band_bottom, band_top = mim(canvas, BAND_X, BAND_Y, BAND_W, BAND_L)

    # columns: hold capacitor, pass gate over the plate, tap coupling capacitor and its bias resistor
    for k, cx in enumerate(COLUMNS):
        select_x = cx + PITCH / 2
        hold_bottom, hold_top = mim(canvas, cx - 7.9, HOLD_Y, 15.8, 15.8)
        couple_bottom, couple_top = mim(canvas, cx - COUPLE_SIDE / 2, COUPLE_Y, COUPLE_SIDE, COUPLE_SIDE)
        canvas.rect("met4", couple_top.cx - 1.0, couple_top.y2, couple_top.cx + 1.0, couple_top.y2 + 2.0)
        canvas.label("met4", TAPS[k], couple_top.cx, couple_top.y2 + 1.0)

        # select line up the column's right edge, tied to the hold capacitor's top plate
        landing(canvas, select_x, SELECT_TRACKS[k], "met1", "met3")
        canvas.rect("met1", select_x - 0.15, SELECT_TRACKS[k], select_x + 0.15, PASS_Y + 6.45)
        landing(canvas, select_x, hold_top.cy, "met1", "met4")
        canvas.rect("met4", hold_top.x2 - 0.5, hold_top.cy - 0.5, select_x, hold_top.cy + 0.5)
        canvas.rect("met3", hold_bottom.x1, hold_bottom.y1 - 1.0, hold_bottom.x2, hold_bottom.y1)
        landing(canvas, cx, VSS_Y, "met2", "met3")

        # pass gate
        device = mos(canvas, "n", cx - 0.365, PASS_Y, 6.0, 0.15, 1, bus_gap=0.7)
        low_threshold(canvas, device)
        gate = device["gate"]
        landing(canvas, gate.cx, gate.cy, "met1", "met2")
        canvas.rect("met2", gate.cx - 0.15, gate.cy - 0.15, select_x + 0.15, gate.cy + 0.15)
        landing(canvas, select_x, gate.cy, "met1", "met2")
        substrate = tap(canvas, "p", cx - 3.0, PASS_Y, 6.0)
        canvas.rect("met1", substrate.x1, VSS_Y, substrate.x2, substrate.y2)
        landing(canvas, substrate.cx, VSS_Y, "met1", "met2")

        # spoke: the source drops straight onto the plate below, the same for every column
        source = device["source"]
        landing(canvas, cx, source.cy, "met1", "met4")
        canvas.rect("met4", cx - 0.5, band_top.y2 - 0.5, cx + 0.5, source.cy + 0.25)

        # tap coupling capacitor's bottom plate down to the drain, and the bias resistor beside it
        drain = device["drain"]
        canvas.rect("met3", cx - 0.3, drain.cy - 0.2, cx + 0.3, couple_bottom.y1 + 0.5)
        landing(canvas, cx, drain.cy, "met1", "met3")
        bottom_pad, top_pad = resistor(canvas, cx + 8.2, BIAS_Y, 0.35, 19.2)
        canvas.rect("met1", drain.x2 - 0.2, drain.y1, bottom_pad.x2, drain.y2)
        canvas.rect("met1", bottom_pad.x1, drain.y1, bottom_pad.x2, bottom_pad.cy)
        landing(canvas, top_pad.cx, top_pad.cy, "met1", "met3")
        canvas.rect("met3", top_pad.cx - 0.25, top_pad.cy, top_pad.cx + 0.25, VSEL_Y + 0.3)

    # common bias resistor left of the plate, vsel bus above the tap capacitors
    bottom_pad, top_pad = resistor(canvas, COMMON_BIAS_X, BAND_Y, 0.35, 19.2)
    landing(canvas, bottom_pad.cx, bottom_pad.cy, "met1", "met4")
    canvas.rect("met4", bottom_pad.cx - 0.25, bottom_pad.cy - 0.25, band_top.x1 + 1.0, band_top.y1 + 1.0)
    landing(canvas, top_pad.cx, top_pad.cy, "met1", "met3")
    canvas.rect("met3", top_pad.cx - 0.25, top_pad.cy, top_pad.cx + 0.25, VSEL_Y + 0.3)
    vsel = canvas.rect("met3", COMMON_BIAS_X - 0.5, VSEL_Y, COLUMNS[3] + 9.0, VSEL_Y + 0.3)
    canvas.label("met3", "vsel", vsel.x1 + 0.3, vsel.cy)

    # dummy pass gates at the row's ends, every terminal on vss
    for cx in DUMMIES:
        device = mos(canvas, "n", cx - 0.365, PASS_Y, 6.0, 0.15, 1, bus_gap=0.7)
        low_threshold(canvas, device)
        substrate = tap(canvas, "p", cx - 3.0, PASS_Y, 6.0)
        canvas.rect("met1", substrate.x1, VSS_Y, substrate.x2, device["drain"].y2)
        landing(canvas, substrate.cx, VSS_Y, "met1", "met2")
        for terminal in (device["source"], device["drain"], device["gate"]):
            canvas.rect("met1", substrate.x1, terminal.y1, terminal.cx, terminal.y2)

    follower(canvas, logic_vdd, band_bottom)
    canvas.write(path)


def follower(canvas, logic_vdd, band_bottom):
    x0 = FOLLOWER_X

    # follower in its own isolated p-well, the p-tap on its source, drain on vdd
    device = mos(canvas, "n", x0 + 2.0, 24.0, 10.0, 0.15, 7)
    low_threshold(canvas, device)
    gate = device["gate"]
    drain = device["drain"]
    source = device["source"]
    body = tap(canvas, "p", x0 + 1.0, 24.0, 10.0)
    canvas.rect("met1", body.x1, source.y1, source.x1 + 0.5, source.y2)
    canvas.rect("met1", body.x1, source.y1, body.x2, body.y2)
    ring_tap = isolated_pwell(canvas, Rect(x0 + 0.5, 23.3, x0 + 6.0, 34.7))

    # gate from the plate's bottom plate, and its bias resistor to vdd
    bottom_pad, top_pad = resistor(canvas, x0 + 10.0, 40.0, 0.35, 19.2)
    landing(canvas, gate.cx, gate.cy, "met1", "met3")
    canvas.rect("met3", gate.cx - 0.25, gate.cy - 0.25, gate.cx + 0.25, top_pad.cy + 0.25)
    canvas.rect("met3", band_bottom.x2 - 0.5, 36.0, gate.cx + 0.25, 36.6)
    landing(canvas, top_pad.cx, top_pad.cy, "met1", "met3")
    canvas.rect("met3", gate.cx - 0.25, top_pad.cy - 0.25, top_pad.cx, top_pad.cy + 0.25)
    canvas.rect("met1", drain.x1, drain.y1, bottom_pad.x2, drain.y2)
    canvas.rect("met1", bottom_pad.x1, drain.y1, bottom_pad.x2, bottom_pad.cy)

    # vdd from the decoder's rail, which also feeds the ring's n-tap
    riser = logic_vdd.x2 + 1.5
    canvas.rect("met1", logic_vdd.x2 - 0.5, logic_vdd.y1, riser + 0.3, logic_vdd.y2)
    canvas.rect("met1", riser - 0.3, logic_vdd.y1, riser + 0.3, VDD_Y + 0.3)
    landing(canvas, riser, VDD_Y, "met1", "met2")
    canvas.rect("met2", riser - 0.3, VDD_Y - 0.3, x0 - 1.5, VDD_Y + 0.3)
    canvas.rect("met2", x0 - 1.8, VDD_Y - 0.3, x0 - 1.2, drain.cy)
    landing(canvas, x0 - 1.5, drain.cy, "met1", "met2")
    canvas.rect("met1", x0 - 1.75, drain.y1, drain.x1, drain.y2)
    canvas.rect("met1", ring_tap.x1, ring_tap.y1, ring_tap.x2, drain.y2)
    canvas.label("met2", "vdd", x0 - 1.5, VDD_Y + 5.0)

    # series resistors, follower above and drive below
    right_end = x0 + SERIES_COUNT * SERIES_PITCH
    follower_bus = canvas.rect("met1", x0 + 1.0, 20.6, right_end, 21.2)
    drive_bus = canvas.rect("met1", x0 + 1.0, 12.2, right_end, 12.8)
    for j in range(SERIES_COUNT):
        bottom_pad, top_pad = res_high_po(canvas, x0 + 2.0 + j * SERIES_PITCH, 16.5, 5.73, 0.55)
        canvas.rect("met1", top_pad.cx - 0.5, top_pad.cy, top_pad.cx + 0.5, follower_bus.y2)
        canvas.rect("met1", bottom_pad.cx - 0.5, drive_bus.y1, bottom_pad.cx + 0.5, bottom_pad.cy)
    canvas.rect("met1", source.x1, follower_bus.y1, source.x1 + 0.6, source.y2)

    # output capacitor, rf_out on its bottom plate
    out_x = right_end + 6.0
    out_bottom, out_top = mim(canvas, out_x, -10.0, 63.0, 63.0)
    landing(canvas, out_x - 3.0, drive_bus.cy, "met1", "met4")
    canvas.rect("met1", drive_bus.x2 - 0.5, drive_bus.y1, out_x - 2.75, drive_bus.y2)
    canvas.rect("met4", out_x - 3.25, drive_bus.cy - 1.0, out_top.x1 + 1.0, drive_bus.cy + 1.0)
    canvas.label("met3", "rf_out", out_bottom.x1 + 1.0, out_bottom.cy)

    # sink, one row of 20 wide fingers, which keeps the extracted netlist small
    rows = [mos(canvas, "n", x0 + 2.0, -6.0, 15.6, 0.5, 20)]
    right = rows[0]["drain"].x2 + 1.0
    canvas.rect("met2", right - 0.3, rows[-1]["drain"].cy, right + 0.3, follower_bus.cy)
    landing(canvas, right, follower_bus.cy, "met1", "met2")
    for row in rows:
        canvas.rect("met1", row["drain"].x2 - 0.5, row["drain"].y1, right + 0.25, row["drain"].y2)
        landing(canvas, right, row["drain"].cy, "met1", "met2")
        canvas.rect("met1", row["source"].x1 - 1.2, row["source"].y1, row["source"].x2, row["source"].y2)
    left = x0 + 0.5
    canvas.rect("met2", left - 0.3, rows[-1]["gate"].cy, left + 0.3, rows[0]["gate"].cy)
    for row in rows:
        landing(canvas, left, row["gate"].cy, "met1", "met2")
        canvas.rect("met1", left - 0.25, row["gate"].y1, row["gate"].cx, row["gate"].y2)
    canvas.label("met2", "nbias", left, (rows[0]["gate"].cy + rows[-1]["gate"].cy) / 2)

    # substrate ties of the sink, back to the decoder's rail along the bottom
    floor = tap(canvas, "p", x0 + 2.0, -11.0, 32.0, vertical=False)
    ceiling = tap(canvas, "p", x0 + 2.0, 11.5, rows[0]["diff"].x2 - x0 - 2.0, vertical=False)
    vss_x = x0 - 1.2
    canvas.rect("met1", vss_x - 0.3, BOTTOM_Y - 0.3, vss_x + 0.3, ceiling.y2)
    canvas.rect("met1", vss_x - 0.3, floor.y1, floor.x1 + 0.5, floor.y2)
    canvas.rect("met1", vss_x - 0.3, ceiling.y1, ceiling.x1 + 0.5, ceiling.y2)
    for row in rows:
        canvas.rect("met1", vss_x - 0.3, row["source"].y1, row["source"].x1 + 0.5, row["source"].y2)
    landing(canvas, vss_x, BOTTOM_Y, "met1", "met2")
    canvas.rect("met2", LOGIC_VSS_X - 0.3, BOTTOM_Y - 0.3, vss_x + 0.3, BOTTOM_Y + 0.3)


if __name__ == "__main__":
    main(sys.argv[1])
