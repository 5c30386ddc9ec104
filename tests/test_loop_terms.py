import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from loop_terms import CORNERS, TermError, main, markdown, terms  # noqa: E402

BASE = {
    "detector": {"gain_mv_per_deg": 3.0, "null_signed_deg": 0.1},
    "openloop": {"sep_0_180_deg": 0.2, "sep_90_270_deg": -0.3, "cm_share_pct": 0.5},
    "trim": {"step_max_deg": 0.8},
    "wake": {"tap_skew_steps": 0.4, "phase_error_deg": 1.0},
}
OFFSETS_MV = [1.0, -2.0, 0.5, 1.5]


def write_run(folder, figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def make_spec(root, override=None):
    """Every bench at every corner, without mismatch and two samples; override maps
    (bench, corner, sample) to changed figures."""
    override = override or {}
    spec = root / "spec"
    for bench, figures in BASE.items():
        for corner in CORNERS:
            for sample in (0, 1, 2):
                name = corner if sample == 0 else f"{corner}_sample_{sample}"
                values = dict(figures)
                values.update(override.get((bench, corner, sample), {}))
                write_run(spec / bench / name, values)
    for sample, offset in enumerate(OFFSETS_MV, start=1):
        folder = spec / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"vdec = {offset * 1e-3}\noffset_mv = {offset}\n")
    return spec


def row(rows, start):
    (found,) = [entry for entry in rows if entry[0].startswith(start)]
    return found[2]


def test_known_values(tmp_path):
    spec = make_spec(tmp_path, {("detector", "ss_hot", 0): {"gain_mv_per_deg": 2.0},
                                ("wake", "tt", 1): {"phase_error_deg": 2.5}})
    rows = terms(spec)
    offset = row(rows, "comparator offset")
    sigma = statistics.stdev(OFFSETS_MV)
    assert offset["tt"] == [pytest.approx(3 * sigma / 3.0)]
    assert offset["ss_hot"] == [pytest.approx(3 * sigma / 2.0)]
    assert sorted(row(rows, "calibrated")["tt"]) == [1.0, 1.0, 2.5]
    assert row(rows, "0/180")["tt"] == [0.2, 0.2]


def test_separations_read_samples_only(tmp_path):
    spec = make_spec(tmp_path, {("openloop", "tt", 0): {"sep_0_180_deg": 9.0}})
    assert 9.0 not in row(terms(spec), "0/180")["tt"]


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_span_both_orders(tmp_path, first, second):
    spec = make_spec(tmp_path, {("detector", "ff_cold", 1): {"null_signed_deg": first},
                                ("detector", "ff_cold", 2): {"null_signed_deg": second}})
    table = markdown(terms(spec))
    line = next(line for line in table.splitlines() if line.startswith("| detector null"))
    assert line.split(" | ")[-1] == "-0.70 to +0.30 |"


def test_threshold_rows(tmp_path):
    spec = make_spec(tmp_path)
    threshold = tmp_path / "threshold"
    for corner in CORNERS:
        write_run(threshold / corner, {"threshold_mv": 0.6, "gain_mv_per_deg": 3.0})
    rows = terms(spec, [threshold])
    assert row(rows, "comparator threshold")["ss_cold"] == [pytest.approx(0.2)]


def test_missing_post_log_fails(tmp_path):
    spec = make_spec(tmp_path)
    (spec / "trim" / "ss_cold_sample_2" / "post.log").unlink()
    with pytest.raises(TermError, match="missing"):
        terms(spec)


def test_garbled_line_fails(tmp_path):
    spec = make_spec(tmp_path)
    with open(spec / "wake" / "tt" / "post.log", "a") as log:
        log.write("phase error went wrong\n")
    with pytest.raises(TermError, match="unread line"):
        terms(spec)


def test_missing_figure_fails(tmp_path):
    spec = make_spec(tmp_path)
    write_log = spec / "detector" / "ss_hot_sample_1" / "post.log"
    write_log.write_text("gain_mv_per_deg = 2.5\n")
    with pytest.raises(TermError, match="null_signed_deg"):
        terms(spec)


def test_offset_log_without_reading_fails(tmp_path):
    spec = make_spec(tmp_path)
    (spec / "offset" / "tt_sample_3" / "run.log").write_text("vdec = 0.001\n")
    with pytest.raises(TermError, match="offset_mv"):
        terms(spec)


def test_missing_bench_exits_nonzero(tmp_path, capsys):
    spec = make_spec(tmp_path)
    for log in (spec / "openloop").rglob("post.log"):
        log.unlink()
    assert main([str(spec)]) == 1
    assert "loop_terms" in capsys.readouterr().err
