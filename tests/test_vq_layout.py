import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import vq_layout  # noqa: E402
import vq_selector  # noqa: E402
from vq_layout import Canvas, Rect, isolated_pwell, low_threshold, mos  # noqa: E402


def region(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*vq_layout.LAYERS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def grown(shapes, um):
    return shapes.sized(int(round(um * 1000)))


def test_ring_covers_the_deep_nwell_edge(tmp_path):
    canvas = Canvas("ring")
    inner = Rect(0.0, 0.0, 5.5, 11.4)
    isolated_pwell(canvas, inner)
    path = tmp_path / "ring.gds"
    canvas.write(str(path))
    deep = region(path, "dnwell")
    well = region(path, "nwell")
    tap = region(path, "tap")

    # the ring spans 0.4 um outside to 1.03 um inside the deep n-well's edge (magic's nwell.5a and 7)
    band = grown(deep, 0.4) - grown(deep, -1.03)
    assert (band - well).is_empty()
    hole = kdb.Region(kdb.Box(10, 10, 5490, 11390))
    assert (hole & well).is_empty()
    assert (grown(tap, 0.18) - well).is_empty()


def test_low_threshold_covers_every_gate(tmp_path):
    canvas = Canvas("lvt")
    device = mos(canvas, "n", 0.0, 0.0, 6.0, 0.15, 3)
    low_threshold(canvas, device)
    path = tmp_path / "lvt.gds"
    canvas.write(str(path))
    gates = region(path, "poly") & region(path, "diff")
    assert not gates.is_empty()
    assert (grown(gates, 0.18) - region(path, "lvtn")).is_empty()


def test_selector_spokes_and_follower_well(tmp_path):
    path = tmp_path / "vq_selector.gds"
    vq_selector.main(str(path))
    metal = region(path, "met4")
    plate = region(path, "capm")

    # every pass-gate source reaches the common plate over the same stub
    stubs = []
    for cx in vq_selector.COLUMNS:
        probe = kdb.Region(kdb.Box(int((cx - 0.1) * 1000), int((vq_selector.BAND_Y + vq_selector.BAND_L) * 1000),
                                   int((cx + 0.1) * 1000), int((vq_selector.PASS_Y - 0.2) * 1000)))
        stubs.append((metal & probe).area())
    assert len(set(stubs)) == 1 and stubs[0] > 0
    assert not plate.is_empty()

    # the follower sits alone in the isolated p-well
    deep = region(path, "dnwell")
    assert deep.count() == 1
    inside = region(path, "diff") & deep
    assert inside.count() == 1
