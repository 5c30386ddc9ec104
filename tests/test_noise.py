import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(3, 11, 161)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(columns[name], FREQUENCY.shape) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, comparator, lowpass, seconds):
    # as the deck's wrdata writes them, with one column per noise source
    write_table(folder / noise.COMPARATOR_FILE, {
        "frequency": FREQUENCY, "inoise_spectrum": comparator,
        "onoise.m.xhold.xinp.msky130_fd_pr__pfet_01v8": 1e3 * comparator,
        "onoise_spectrum": 1.4e3 * comparator})
    write_table(folder / noise.LOWPASS_FILE, {
        "frequency": FREQUENCY, "inoise_spectrum": lowpass,
        "onoise_r.xr2p.rbody": lowpass / 2, "onoise_spectrum": lowpass})
    write_table(folder / noise.RESISTOR_FILE, {
        "frequency": FREQUENCY, "onoise_r.xrcheck.rbody": 3e-8, "onoise_spectrum": 3e-8})
    (folder / noise.INTEGRATION_FILE).write_text(
        " integration_time integration_time integration_input\n"
        f" {seconds:.10e} {seconds:.10e} 5.5e-01\n")


def rc_density(resistance, capacitance, kelvin=300.0):
    pole = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (FREQUENCY / pole) ** 2))


# bandwidth and integration

def test_white_density_over_half_the_inverse_integration_time(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    figures = noise.comparator_input_noise(tmp_path)
    assert figures["noise_bandwidth_mhz"] == pytest.approx(200.0, rel=1e-9)
    assert figures["comparator_input_v_rms"] == pytest.approx(10e-9 * math.sqrt(200e6 - 1e3), rel=1e-3)
    assert figures["lowpass_share_uv"] == 0


def test_longer_integration_narrows_the_band(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 5e-9)
    figures = noise.comparator_input_noise(tmp_path)
    assert figures["comparator_share_uv"] == pytest.approx(1e-2 * math.sqrt(100e6 - 1e3), rel=1e-3)


def test_rc_lowpass_gives_its_kt_over_c(tmp_path):
    capacitance = 1 / (2 * math.pi * 100e3 * 1e6)
    write_run(tmp_path, np.zeros_like(FREQUENCY), rc_density(100e3, capacitance), 0.5e-9)
    figures = noise.comparator_input_noise(tmp_path)
    assert figures["lowpass_share_uv"] * 1e-6 == pytest.approx(
        math.sqrt(BOLTZMANN * 300.0 / capacitance), rel=0.01)


def test_shares_add_in_power(tmp_path):
    capacitance = 0.1e-12
    write_run(tmp_path, np.full_like(FREQUENCY, 8e-9), rc_density(200e3, capacitance), 2e-9)
    figures = noise.comparator_input_noise(tmp_path)
    comparator = 8e-9 * math.sqrt(250e6 - 1e3)
    lowpass = figures["lowpass_share_uv"] * 1e-6
    assert lowpass == pytest.approx(math.sqrt(BOLTZMANN * 300.0 / capacitance), rel=0.03)
    assert figures["comparator_input_v_rms"] == pytest.approx(math.hypot(comparator, lowpass), rel=1e-3)


def test_band_power_interpolates_the_edge():
    frequency = np.array([1.0, 10.0, 100.0])
    assert noise.band_power(frequency, np.array([2.0, 2.0, 2.0]), 50.0) == pytest.approx(4 * 49.0)


# broken input

def test_missing_file_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    (tmp_path / noise.LOWPASS_FILE).unlink()
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)
    assert noise.main(["--dir", str(tmp_path)]) != 0


def test_garbled_number_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    path = tmp_path / noise.COMPARATOR_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)


def test_short_row_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    path = tmp_path / noise.LOWPASS_FILE
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    path = tmp_path / noise.COMPARATOR_FILE
    path.write_text(path.read_text().replace("inoise_spectrum", "inoise_total", 1))
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)


def test_nan_source_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    path = tmp_path / noise.RESISTOR_FILE
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "-nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="xrcheck"):
        noise.comparator_input_noise(tmp_path)


def test_negative_source_fails(tmp_path):
    comparator = np.full_like(FREQUENCY, 10e-9)
    write_run(tmp_path, comparator, np.zeros_like(FREQUENCY), 2.5e-9)
    write_table(tmp_path / noise.COMPARATOR_FILE, {
        "frequency": FREQUENCY, "inoise_spectrum": comparator,
        "onoise.m.xhold.xinp.msky130_fd_pr__pfet_01v8.id": -1e-6, "onoise_spectrum": 1e-6})
    with pytest.raises(NoiseError, match="xinp"):
        noise.comparator_input_noise(tmp_path)


def test_bandwidth_beyond_the_sweep_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 1e-12)
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)


def test_zero_integration_time_fails(tmp_path):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 0.0)
    with pytest.raises(NoiseError):
        noise.comparator_input_noise(tmp_path)


def test_command_line_prints_the_rms(tmp_path, capsys):
    write_run(tmp_path, np.full_like(FREQUENCY, 10e-9), np.zeros_like(FREQUENCY), 2.5e-9)
    assert noise.main(["--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["comparator_input_v_rms"]) == pytest.approx(1.414e-4, rel=1e-3)
