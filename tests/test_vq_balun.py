import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import vq_balun as vb  # noqa: E402

FC = 2.44e9
STOP = 60e-9


def uneven_time(stop=STOP, step=8e-12, seed=3):
    # ngspice steps are uneven, so the fit must not lean on a uniform grid
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude, phase_deg, order=1, offset=0.0):
    return offset + amplitude * np.cos(2 * math.pi * order * FC * time + math.radians(phase_deg))


def balun_table(follower_p_low=0.30, follower_n_low=0.25, swing_p=1.0e-3, swing_n=1.2e-3):
    time = uneven_time()
    table = {"time": time}
    constant = np.ones_like(time)
    table["fc_ghz"] = FC / 1e9 * constant
    table["vdd"] = 1.62 * constant
    table["bp"] = tone(time, 0.240, 20.0, offset=0.3) + tone(time, 0.012, 50.0, order=2)
    table["bn"] = tone(time, 0.220, 20.0 + 180.0 + 1.5, offset=0.3) + tone(time, 0.022, 50.0, order=2)
    table["vcm"] = 0.3 * constant
    table["string_top"] = 1.40 * constant
    # gate over drain peaks at 0.65 V, where the threshold reads 0.70 V
    table["cs_gate"] = tone(time, 0.20, 0.0, offset=1.30)
    table["cs_drain"] = tone(time, 0.30, 180.0, offset=1.15)
    table["cs_vth"] = 0.70 - 0.02 * np.cos(2 * math.pi * FC * time)
    table["follower_p"] = tone(time, 0.25, 20.0, offset=follower_p_low + 0.25)
    table["follower_n"] = tone(time, 0.25, 200.0, offset=follower_n_low + 0.25)
    table["tail_p_vdsat"] = 0.23 * constant
    table["tail_n_vdsat"] = 0.23 * constant
    table["follower_p_id"] = tone(time, 1.5e-3, 60.0, offset=2e-3)
    table["follower_n_id"] = tone(time, 1.9e-3, 240.0, offset=2e-3)
    table["cg_id"] = 2.2e-3 * constant
    table["cs_id"] = 2.2e-3 * constant
    table["mirror_diode_id"] = -1e-4 * constant
    table["mirror_replica_id"] = -1e-4 * constant
    table["mirror_vcm_id"] = -5e-5 * constant
    table["coupling_p_i"] = tone(time, swing_p, 70.0)
    table["coupling_n_i"] = tone(time, swing_n, 250.0)
    return table


def write_table(path, table):
    columns = []
    for name in vb.COLUMNS:
        columns += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(columns))


def test_figures_of_a_known_balun():
    figures = vb.balun_figures(balun_table())
    assert figures["bp_mv"] == pytest.approx(240.0, rel=5e-3)
    assert figures["bn_mv"] == pytest.approx(220.0, rel=5e-3)
    assert figures["bp_h2_pct"] == pytest.approx(5.0, abs=0.1)
    assert figures["bn_h2_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["balun_ratio_db"] == pytest.approx(20 * math.log10(220 / 240), abs=0.01)
    assert figures["balun_phase_deg"] == pytest.approx(1.5, abs=0.1)
    assert figures["cs_gate_over_drain_mv"] == pytest.approx(650.0, abs=1.0)
    assert figures["cs_vth_mv"] == pytest.approx(680.0, abs=1.0)
    assert figures["cs_margin_mv"] == pytest.approx(30.0, abs=2.0)
    assert figures["vcm_v"] == pytest.approx(0.3)
    assert figures["string_headroom_v"] == pytest.approx(0.22)
    assert figures["balun_ma"] == pytest.approx(8.65, abs=1e-6)


@pytest.mark.parametrize("lows, worst", [((0.30, 0.25), 20.0), ((0.25, 0.30), 20.0)])
def test_follower_margin_takes_the_lower_trough(lows, worst):
    figures = vb.balun_figures(balun_table(*lows))
    assert figures["follower_margin_mv"] == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("swings", [(1.0e-3, 1.2e-3), (1.2e-3, 1.0e-3)])
def test_swing_ratio_takes_the_larger_swing(swings):
    figures = vb.balun_figures(balun_table(swing_p=swings[0], swing_n=swings[1]))
    assert figures["follower_swing_ratio"] == pytest.approx(0.6, rel=5e-3)
    # the follower n current dips to 0.1 mA of its 2 mA
    assert figures["follower_id_low_ratio"] == pytest.approx(0.05, abs=2e-3)


def test_main_prints_from_a_written_run(tmp_path, capsys):
    write_table(tmp_path / "balun.dat", balun_table())
    assert vb.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bp_mv"]) == pytest.approx(240.0, rel=5e-3)


def test_missing_run_fails(tmp_path):
    assert vb.main(["--dir", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    (tmp_path / "balun.dat").write_text("0 1 2\n1 2 nonsense\n")
    assert vb.main(["--dir", str(tmp_path)]) == 1


def test_short_columns_fail(tmp_path):
    np.savetxt(tmp_path / "balun.dat", np.zeros((10, 6)))
    with pytest.raises(vb.MeasureError):
        vb.read_table(str(tmp_path / "balun.dat"), vb.COLUMNS)


def test_run_shorter_than_its_window_fails():
    table = balun_table()
    keep = table["time"] <= 20e-9
    with pytest.raises(vb.MeasureError):
        vb.balun_figures({name: values[keep] for name, values in table.items()})
