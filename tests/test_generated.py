import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_dac_netlist_matches_its_generator(tmp_path):
    out = tmp_path / "vq_dac.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_dac_trees.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "cir/vq_dac.sp").read_text()


def test_dac_generator_refuses_an_unknown_option(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/gen_dac_trees.py"), "--out",
                             str(tmp_path / "x.sp"), "--bits", "6"], capture_output=True)
    assert result.returncode != 0
