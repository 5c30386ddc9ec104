import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_png.py"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_png  # noqa: E402


def write_block(path, name="vq_block"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    met1 = layout.layer(68, 20)
    poly = layout.layer(66, 20)
    cell.shapes(met1).insert(kdb.Box(0, 0, 40000, 2000))
    cell.shapes(met1).insert(kdb.Box(30000, 0, 32000, 20000))
    cell.shapes(poly).insert(kdb.Box(5000, 5000, 6000, 15000))
    layout.write(str(path))


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "vq_absent", "--gds-dir", str(tmp_path),
                             "--out-dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "vq_absent.gds" in result.stderr
    assert not (tmp_path / "vq_absent.png").exists()


def test_missing_layer_table_fails(tmp_path):
    write_block(tmp_path / "vq_block.gds")
    assert layout_png.main(["vq_block", "--gds-dir", str(tmp_path), "--out-dir", str(tmp_path),
                            "--layers", str(tmp_path / "absent.lyp")]) != 0


def test_small_block_is_drawn_and_marked_generated(tmp_path, capsys):
    write_block(tmp_path / "vq_block.gds")
    assert layout_png.main(["vq_block", "--gds-dir", str(tmp_path), "--out-dir", str(tmp_path)]) == 0
    assert "generated" in capsys.readouterr().out
    image = Image.open(tmp_path / "vq_block.png")
    assert "generated" in image.text["Description"]
    assert (tmp_path / "vq_block.png").stat().st_size < layout_png.SIZE_LIMIT_BYTES


@pytest.mark.parametrize("span, length", [(242.2, 20), (142.45, 20), (40.0, 5), (9.0, 1)])
def test_scale_bar_is_a_round_fifth(span, length):
    assert layout_png.scale_length(span) == length
