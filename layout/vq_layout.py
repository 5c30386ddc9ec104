import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5), "met5_label": (72, 5), "boundary": (235, 4),
}

# via stacks: cut size, cut spacing, enclosure below, enclosure above (the larger one on two sides)
CUTS = {
    "mcon": (0.17, 0.19, "li", 0.0, "met1", 0.06),
    "via": (0.15, 0.17, "met1", 0.085, "met2", 0.085),
    "via2": (0.2, 0.2, "met2", 0.085, "met3", 0.065),
    "via3": (0.2, 0.2, "met3", 0.09, "met4", 0.065),
    "via4": (0.8, 0.8, "met4", 0.19, "met5", 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6, "poly": 0.15}


class Rect:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.transform = db.DCplxTrans()

    def rect(self, layer, x1, y1, x2, y2):
        """Box in the canvas's own coordinates, placed through its current transform."""
        box = Rect(x1, y1, x2, y2)
        placed = self.transform * db.DBox(box.x1, box.y1, box.x2, box.y2)
        self.cell.shapes(self.layers[layer]).insert(placed)
        return box

    def place(self, x, y):
        """Absolute position of a point given in the current coordinates."""
        point = self.transform * db.DPoint(x, y)
        return point.x, point.y

    def box(self, layer, box):
        return self.rect(layer, box.x1, box.y1, box.x2, box.y2)

    def label(self, layer, text, x, y):
        x, y = self.place(x, y)
        self.cell.shapes(self.layers[layer + "_label"]).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))

    def cuts(self, cut, box):
        """Array of cuts centred in box, with its two metals enclosing them."""
        size, space, below, enclose_below, above, enclose_above = CUTS[cut]
        inner = box.grown(-max(enclose_below, enclose_above))
        columns = max(1, int((inner.x2 - inner.x1 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((inner.y2 - inner.y1 - size) / (size + space) + 1e-6) + 1)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = snap(box.cx - width / 2)
        y0 = snap(box.cy - height / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)
        span = Rect(x0, y0, x0 + width, y0 + height)
        self.box(below, Rect(min(box.x1, span.x1 - enclose_below), min(box.y1, span.y1 - enclose_below),
                             max(box.x2, span.x2 + enclose_below), max(box.y2, span.y2 + enclose_below)))
        self.box(above, Rect(min(box.x1, span.x1 - enclose_above), min(box.y1, span.y1 - enclose_above),
                             max(box.x2, span.x2 + enclose_above), max(box.y2, span.y2 + enclose_above)))

    def via_stack(self, box, bottom, top):
        """Cuts from layer bottom up to layer top over the same box."""
        for layer in STACK[STACK.index(bottom):STACK.index(top)]:
            self.cuts(CUT_ABOVE[layer], box)

    def wire(self, layer, points, width=None):
        """Manhattan path as rectangles, each segment extended by half the width at its ends."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def write(self, path):
        self.layout.write(path)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def mos(canvas, kind, x, y, w, l, fingers, gate_contact=True, bus_gap=0.3):
    """Multi-finger MOS with its diffusion's lower left corner at (x, y).

    Sources are the even diffusion strips, drains the odd ones. Sources run down to a met1 bus
    below the device and drains up to a met1 bus above the gate bar. Returns the three buses.
    """
    sd = 0.29
    pitch = l + sd
    length = fingers * l + (fingers + 1) * sd
    diff = canvas.rect("diff", x, y, x + length, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, diff.grown(0.125))
    if kind == "p":
        canvas.box("nwell", diff.grown(0.18))

    # gates and their bar
    bar_y1 = y + w + 0.28
    bar = canvas.rect("poly", x + sd, bar_y1, x + sd + (fingers - 1) * pitch + l, bar_y1 + 0.33)
    for k in range(fingers):
        gx = x + sd + k * pitch
        canvas.rect("poly", gx, y - 0.13, gx + l, bar_y1)

    # source and drain strips
    source_bus = Rect(x, y - 0.13 - bus_gap - 0.3, x + length, y - 0.13 - bus_gap)
    drain_bus = Rect(x, bar.y2 + bus_gap, x + length, bar.y2 + bus_gap + 0.3)
    for k in range(fingers + 1):
        sx = x + k * pitch + (sd - 0.17) / 2
        strip = Rect(sx, y + 0.1, sx + 0.17, y + w - 0.1)
        column(canvas, strip)
        canvas.rect("li", sx, y + 0.02, sx + 0.17, y + w - 0.02)
        if k % 2 == 0:
            canvas.rect("met1", sx - 0.03, source_bus.y1, sx + 0.2, y + w)
        else:
            canvas.rect("met1", sx - 0.03, y, sx + 0.2, drain_bus.y2)
    canvas.box("met1", source_bus)
    canvas.box("met1", drain_bus)

    # gate contact at the bar's left end
    gate = None
    if gate_contact:
        pad = Rect(bar.x1 - 0.6, bar_y1, bar.x1 + 0.05, bar.y2)
        canvas.box("poly", pad)
        contact = Rect(pad.x1 + 0.08, pad.cy - 0.085, pad.x1 + 0.25, pad.cy + 0.085)
        canvas.box("licon", contact)
        canvas.box("npc", contact.grown(0.1))
        gate = canvas.rect("li", contact.x1 - 0.0, contact.y1 - 0.08, contact.x2, contact.y2 + 0.08)
        canvas.cuts("mcon", Rect(contact.x1, contact.y1 - 0.08, contact.x2, contact.y2 + 0.08))
        gate = Rect(contact.x1 - 0.03, contact.y1 - 0.08, contact.x2 + 0.03, contact.y2 + 0.08)
    return {"source": source_bus, "drain": drain_bus, "gate": gate, "bar": bar, "diff": diff}


def column(canvas, strip):
    """licon and mcon columns on one diffusion strip."""
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        count = max(1, int((strip.y2 - strip.y1 - 0.17) / (0.17 + space) + 1e-6) + 1)
        span = count * 0.17 + (count - 1) * space
        y0 = snap(strip.cy - span / 2)
        for k in range(count):
            canvas.rect(cut, strip.x1, y0 + k * (0.17 + space), strip.x2, y0 + k * (0.17 + space) + 0.17)


def tap(canvas, kind, x, y, length, vertical=True):
    """Substrate (kind p) or well (kind n) tap strip with li and met1 over it."""
    w = 0.41
    body = Rect(x, y, x + w, y + length) if vertical else Rect(x, y, x + length, y + w)
    canvas.box("tap", body)
    canvas.box("psdm" if kind == "p" else "nsdm", body.grown(0.125))
    inner = body.grown(-0.12) if vertical else body.grown(-0.06, -0.12)
    if vertical:
        column(canvas, Rect(inner.cx - 0.085, inner.y1, inner.cx + 0.085, inner.y2))
        canvas.rect("li", inner.cx - 0.085, body.y1, inner.cx + 0.085, body.y2)
        metal = canvas.rect("met1", inner.cx - 0.115, body.y1, inner.cx + 0.115, body.y2)
    else:
        row(canvas, Rect(inner.x1, inner.cy - 0.085, inner.x2, inner.cy + 0.085))
        canvas.rect("li", body.x1, inner.cy - 0.085, body.x2, inner.cy + 0.085)
        metal = canvas.rect("met1", body.x1, inner.cy - 0.115, body.x2, inner.cy + 0.115)
    return metal


def row(canvas, strip):
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        count = max(1, int((strip.x2 - strip.x1 - 0.17) / (0.17 + space) + 1e-6) + 1)
        span = count * 0.17 + (count - 1) * space
        x0 = snap(strip.cx - span / 2)
        for k in range(count):
            canvas.rect(cut, x0 + k * (0.17 + space), strip.y1, x0 + k * (0.17 + space) + 0.17, strip.y2)


def res_high_po(canvas, x, y, w, l):
    """Vertical res_high_po whose body of w by l starts at (x, y), with a contact head at each end.

    Returns the met1 pads of its bottom and top terminals.
    """
    head = 2.08
    poly = canvas.rect("poly", x, y - head, x + w, y + l + head)
    canvas.rect("polyres", x, y, x + w, y + l)
    canvas.box("rpm", poly.grown(0.46, 0.2))
    canvas.box("psdm", poly.grown(0.11))
    canvas.box("npc", poly.grown(0.095))
    pads = []
    for slot in (Rect(x + 0.08, y - 2.0, x + w - 0.08, y), Rect(x + 0.08, y + l, x + w - 0.08, y + l + 2.0)):
        canvas.box("licon", slot)
        strip = Rect(x, slot.y1 - 0.08, x + w, slot.y2 + 0.08)
        canvas.box("li", strip)
        canvas.cuts("mcon", strip)
        pads.append(strip)
    return pads


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l with its capm at (x, y). Returns the met3 bottom and met4 top plates."""
    capm = canvas.rect("capm", x, y, x + w, y + l)
    bottom = canvas.box("met3", capm.grown(0.2))
    top = Rect(capm.x1 + 0.195, capm.y1 + 0.195, capm.x2 - 0.195, capm.y2 - 0.195)
    canvas.box("met4", top)
    inner = capm.grown(-0.4)
    columns = int((inner.x2 - inner.x1 - 0.2) / 0.4) + 1
    rows = int((inner.y2 - inner.y1 - 0.2) / 0.4) + 1
    x0 = snap(capm.cx - (columns * 0.4 - 0.2) / 2)
    y0 = snap(capm.cy - (rows * 0.4 - 0.2) / 2)
    for i in range(columns):
        for j in range(rows):
            canvas.rect("via3", x0 + i * 0.4, y0 + j * 0.4, x0 + i * 0.4 + 0.2, y0 + j * 0.4 + 0.2)
    return bottom, top


GATE_SD = 0.6
GATE_INPUT_ROW = 0.45
GATE_OUTPUT_ROW = 1.15
GATE_P_START = 1.9


def cmos_gate(canvas, x, inputs, wn, wp, n_series, n_max, wp_max):
    """Static CMOS gate: vertical poly inputs over an nmos row at y = 0 and a pmos row above.

    n_series: the nmos are in series (nand) and the pmos in parallel, else the reverse (nor).
    n_max and wp_max are the widest devices of the row, which fix the pin rows and the rails.
    In the series network the first input sits next to the rail and the last next to the output.
    Returns the met1 pads of the inputs, the met1 output link, and the gate's right edge.
    """
    count = len(inputs)
    pitch = 0.15 + GATE_SD
    length = count * 0.15 + (count + 1) * GATE_SD
    yp = n_max + GATE_P_START
    canvas.rect("diff", x, 0, x + length, wn)
    canvas.rect("nsdm", x - 0.125, -0.125, x + length + 0.125, wn + 0.125)
    canvas.rect("diff", x, yp, x + length, yp + wp)
    canvas.rect("psdm", x - 0.125, yp - 0.125, x + length + 0.125, yp + wp + 0.125)

    # inputs
    input_y = n_max + GATE_INPUT_ROW
    pads = []
    for k in range(count):
        gx = x + GATE_SD + k * pitch
        canvas.rect("poly", gx, -0.13, gx + 0.15, yp + wp + 0.13)
        canvas.rect("poly", gx + 0.075 - 0.135, input_y, gx + 0.075 + 0.135, input_y + 0.33)
        contact = canvas.rect("licon", gx + 0.075 - 0.085, input_y + 0.08, gx + 0.075 + 0.085, input_y + 0.25)
        canvas.box("npc", contact.grown(0.1))
        canvas.rect("li", contact.x1, input_y, contact.x2, input_y + 0.33)
        canvas.rect("mcon", contact.x1, contact.y1, contact.x2, contact.y2)
        pads.append(canvas.rect("met1", gx + 0.075 - 0.16, input_y - 0.03, gx + 0.075 + 0.16, input_y + 0.36))

    # source and drain strips: rails, outputs, or uncontacted series nodes
    def roles(series):
        if series:
            return ["rail"] + ["inner"] * (count - 1) + ["out"]
        return ["rail" if k % 2 == 0 else "out" for k in range(count + 1)]

    output_y = n_max + GATE_OUTPUT_ROW
    outs = []
    for kind, y1, y2, series in (("n", 0, wn, n_series), ("p", yp, yp + wp, not n_series)):
        for k, role in enumerate(roles(series)):
            sx = x + k * pitch + (GATE_SD - 0.17) / 2
            if role == "inner":
                continue
            strip = Rect(sx, y1 + 0.1, sx + 0.17, y2 - 0.1) if y2 - y1 >= 0.57 else Rect(sx, y1 + 0.06, sx + 0.17, y2 - 0.06)
            count_cuts = max(1, int((strip.y2 - strip.y1 - 0.17) / 0.34 + 1e-6) + 1)
            span = count_cuts * 0.17 + (count_cuts - 1) * 0.17
            c0 = snap(strip.cy - span / 2)
            for j in range(count_cuts):
                canvas.rect("licon", sx, c0 + j * 0.34, sx + 0.17, c0 + j * 0.34 + 0.17)
            li_low, li_high = c0 - 0.08, c0 + span + 0.08
            if role == "rail":
                canvas.rect("li", sx, li_low, sx + 0.17, li_high)
                mc = max(1, int((span - 0.17) / 0.36 + 1e-6) + 1)
                m0 = snap(strip.cy - (mc * 0.17 + (mc - 1) * 0.19) / 2)
                for j in range(mc):
                    canvas.rect("mcon", sx, m0 + j * 0.36, sx + 0.17, m0 + j * 0.36 + 0.17)
                if kind == "n":
                    canvas.rect("met1", sx - 0.03, -0.8, sx + 0.2, max(li_high, m0 + mc * 0.36 + 0.03))
                else:
                    canvas.rect("met1", sx - 0.03, min(li_low, m0 - 0.03), sx + 0.2, yp + wp_max + 0.6)
            else:
                if kind == "n":
                    canvas.rect("li", sx, li_low, sx + 0.17, output_y + 0.33)
                else:
                    canvas.rect("li", sx, output_y, sx + 0.17, li_high)
                canvas.rect("mcon", sx, output_y + 0.08, sx + 0.17, output_y + 0.25)
                outs.append(sx)
    link = canvas.rect("met1", min(outs) - 0.075, output_y + 0.02, max(outs) + 0.7, output_y + 0.31)
    return pads, link, x + length


def gate_row(canvas, x0, gates, n_max, wp_max, gap=0.8):
    """A row of gates on shared rails with taps. gates: (inputs, wn, wp, n_series) each."""
    results = []
    x = x0
    for inputs, wn, wp, n_series in gates:
        pads, link, right = cmos_gate(canvas, x, inputs, wn, wp, n_series, n_max, wp_max)
        results.append((pads, link))
        x = right + gap
    x_end = x - gap
    yp = n_max + GATE_P_START
    top = yp + wp_max
    canvas.rect("nwell", x0 - 0.6, yp - 0.18, x_end + 0.6, top + 1.2)

    # taps under the rails
    canvas.rect("tap", x0, -1.0, x_end, -0.59)
    canvas.rect("psdm", x0 - 0.125, -1.125, x_end + 0.125, -0.465)
    canvas.rect("tap", x0, top + 0.44, x_end, top + 0.85)
    canvas.rect("nsdm", x0 - 0.125, top + 0.315, x_end + 0.125, top + 0.975)
    for y1 in (-0.88, top + 0.56):
        row(canvas, Rect(x0 + 0.06, y1, x_end - 0.06, y1 + 0.17))
        canvas.rect("li", x0, y1, x_end, y1 + 0.17)
    vss = canvas.rect("met1", x0, -1.0, x_end, -0.59)
    vdd = canvas.rect("met1", x0, top + 0.44, x_end, top + 0.85)
    return results, vss, vdd


def landing(canvas, x, y, bottom, top, size=0.5):
    """Via stack from layer bottom up to layer top, centred at (x, y)."""
    half = size / 2
    canvas.via_stack(Rect(x - half, y - half, x + half, y + half), bottom, top)


def interdigitated(canvas, kind, x, y, w, l, strips, gates, gap=0.3):
    """Fingers of two devices sharing one diffusion.

    strips: for each diffusion strip, "up" (met1 to a bus above the top gate bar), "down" (met1 to a
    bus below the bottom gate bar) or "mid" (a via to a met2 bus across the device's middle).
    gates: for each finger, "top" or "bottom", the bar that joins it.
    Returns the up, down and mid buses and the met1 pads of the two bars' contacts.
    """
    sd = 0.29
    pitch = l + sd
    count = len(gates)
    length = count * l + (count + 1) * sd
    diff = canvas.rect("diff", x, y, x + length, y + w)
    canvas.box("nsdm" if kind == "n" else "psdm", diff.grown(0.125))
    if kind == "p":
        canvas.box("nwell", diff.grown(0.18))

    top_y = y + w + 0.34
    bottom_y = y - 0.67
    bars = {}
    for side, bar_y in (("top", top_y), ("bottom", bottom_y)):
        fingers = [k for k, gate in enumerate(gates) if gate == side]
        if not fingers:
            continue
        x1 = x + sd + fingers[0] * pitch
        x2 = x + sd + fingers[-1] * pitch + l
        bar = canvas.rect("poly", x1 - 1.0, bar_y, x2, bar_y + 0.33)
        contact = canvas.rect("licon", bar.x1 + 0.08, bar.cy - 0.085, bar.x1 + 0.25, bar.cy + 0.085)
        canvas.box("npc", contact.grown(0.1))
        pad = Rect(contact.x1, contact.y1 - 0.08, contact.x2, contact.y2 + 0.08)
        canvas.box("li", pad)
        canvas.cuts("mcon", pad)
        bars[side] = Rect(pad.x1 - 0.03, pad.y1, pad.x2 + 0.03, pad.y2)
        for k in fingers:
            gx = x + sd + k * pitch
            if side == "top":
                canvas.rect("poly", gx, y - 0.13, gx + l, bar_y)
            else:
                canvas.rect("poly", gx, bar_y + 0.33, gx + l, y + w + 0.13)

    up_bus = Rect(x, top_y + 0.33 + gap, x + length, top_y + 0.33 + gap + 0.3)
    down_bus = Rect(x, bottom_y - gap - 0.3, x + length, bottom_y - gap)
    mid_bus = Rect(x, y + w / 2 - 0.2, x + length, y + w / 2 + 0.2)
    for k, role in enumerate(strips):
        sx = x + k * pitch + (sd - 0.17) / 2
        column(canvas, Rect(sx, y + 0.1, sx + 0.17, y + w - 0.1))
        canvas.rect("li", sx, y + 0.02, sx + 0.17, y + w - 0.02)
        if role == "up":
            canvas.rect("met1", sx - 0.03, y + 0.02, sx + 0.2, up_bus.y2)
        elif role == "down":
            canvas.rect("met1", sx - 0.03, down_bus.y1, sx + 0.2, y + w - 0.02)
        else:
            canvas.rect("met1", sx - 0.03, y + 0.02, sx + 0.2, y + w - 0.02)
            canvas.cuts("via", Rect(sx - 0.065, mid_bus.y1, sx + 0.235, mid_bus.y2))
    if "up" in strips:
        canvas.box("met1", up_bus)
    if "down" in strips:
        canvas.box("met1", down_bus)
    if "mid" in strips:
        canvas.box("met2", mid_bus)
    return {"up": up_bus, "down": down_bus, "mid": mid_bus, "top": bars.get("top"),
            "bottom": bars.get("bottom"), "diff": diff}


LAYERS.update({"dnwell": (64, 18), "lvtn": (125, 44)})


def isolated_pwell(canvas, inner):
    """Deep n-well under inner with an n-well ring round it and an n-tap down the ring's left side.

    inner is the p-well left inside the ring. The ring reaches 0.5 um outside the deep n-well and
    1.6 um inside it. Returns the n-tap's met1.
    """
    canvas.box("dnwell", inner.grown(1.6))
    outer = inner.grown(2.1)
    canvas.rect("nwell", outer.x1, outer.y1, inner.x1, outer.y2)
    canvas.rect("nwell", inner.x2, outer.y1, outer.x2, outer.y2)
    canvas.rect("nwell", outer.x1, outer.y1, outer.x2, inner.y1)
    canvas.rect("nwell", outer.x1, inner.y2, outer.x2, outer.y2)
    return tap(canvas, "n", inner.x1 - 1.5, inner.y1 - 1.2, inner.y2 - inner.y1 + 2.4)


def low_threshold(canvas, device):
    """lvtn over a device drawn by mos, its diffusion and gate bar."""
    diff, bar = device["diff"], device["bar"]
    canvas.rect("lvtn", diff.x1 - 0.25, diff.y1 - 0.25, diff.x2 + 0.25, bar.y2 + 0.05)
