import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import vq_polyphase  # noqa: E402

CAPM = (89, 44)
MET3 = (70, 20)
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "vq_polyphase.gds"
    vq_polyphase.main(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()


def test_every_port_of_the_schematic_is_labelled_once(drawn):
    layout, cell = drawn
    header = (ROOT / "cir" / "vq_polyphase.sp").read_text().splitlines()[0]
    ports = re.split(r"\s+", header.strip())[2:]
    labels = []
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            labels += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    assert sorted(labels) == sorted(ports)


def test_coupling_capacitors_and_gate_plates_are_turned_copies(drawn):
    # the four coupling capacitors and the metal 3 that carries each gate are equal under a quarter turn
    layout, cell = drawn
    side = vq_polyphase.COUPLING / layout.dbu
    capm = region(layout, cell, CAPM)
    couplings = kdb.Region([polygon for polygon in capm.each() if abs(polygon.bbox().width() - side) < 2])
    assert couplings.count() == 4
    turn = kdb.ICplxTrans(1.0, 90.0, False, 0, 0)
    assert (couplings.transformed(turn) ^ couplings).is_empty()

    plates = region(layout, cell, MET3).interacting(couplings)
    assert plates.count() == 4
    assert (plates.transformed(turn) ^ plates).is_empty()
