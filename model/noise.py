"""Noise at the detector's comparator input, estimated from the noise deck's .noise runs.

The comparator's input-referred density and the low-pass's own density at the comparator input
are integrated from the sweep's first frequency up to 1/(2 T), the equivalent noise bandwidth of
an integration of length T. T is the comparator's integration phase, from the clock edge to the
latch's common mode reaching a quarter of the supply, where its nmos pair takes over. The
low-pass's poles lie far below that bandwidth and its noise passes almost whole. ngspice has no
periodic noise analysis, so the comparator is linearised in its integration phase and the result
is an estimate. The mixers switch at the carrier and are left out.
"""

import argparse
import math
import os
import sys

import numpy as np

COMPARATOR_FILE = "noise_comparator.dat"
LOWPASS_FILE = "noise_lowpass.dat"
RESISTOR_FILE = "noise_resistor.dat"
INTEGRATION_FILE = "noise_integration.dat"


class NoiseError(Exception):
    pass


def read_table(path):
    """Header and numbers of an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise NoiseError(f"{path}: no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise NoiseError(f"{path}: a row does not match the header's {len(header)} columns")
    try:
        return header, np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None


def read_columns(path, names):
    header, table = read_table(path)
    columns = {}
    for name in names:
        if name not in header:
            raise NoiseError(f"{path}: no column {name}")
        column = table[:, header.index(name)]
        if not np.all(np.isfinite(column)):
            raise NoiseError(f"{path}: column {name} holds a value that is not finite")
        columns[name] = column
    return columns


def noise_sources(path):
    """Names of every noise source in a .noise output, and of those that read negative or NaN."""
    header, table = read_table(path)
    sources = [index for index, name in enumerate(header) if name.startswith("onoise")]
    if not sources:
        raise NoiseError(f"{path}: no noise sources")
    # a source whose density came out negative is written as nan or -nan
    bad = [header[index] for index in sources
           if np.any(np.isnan(table[:, index])) or np.any(table[:, index] < 0)]
    return [header[index] for index in sources], bad


def band_power(frequency, density, stop):
    """Integral of density squared (V/sqrt(Hz) in, V^2 out) from the first frequency to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a spectrum needs at least two points and one density per frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    if not frequency[0] < stop <= frequency[-1]:
        raise NoiseError(f"bandwidth {stop:.4g} Hz lies outside the sweep "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    power = density ** 2
    inside = frequency < stop
    edge = np.interp(math.log(stop), np.log(frequency), power)
    grid = np.append(frequency[inside], stop)
    values = np.append(power[inside], edge)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def integration_time(path):
    seconds = float(read_columns(path, ["integration_time"])["integration_time"][0])
    if not 0 < seconds < 1e-6:
        raise NoiseError(f"{path}: integration time {seconds:.4g} s is not a decision's")
    return seconds


def comparator_input_noise(folder):
    """Figures of the noise at the comparator input, from the deck's files in folder."""
    checked = 0
    negative = []
    for name in (COMPARATOR_FILE, LOWPASS_FILE, RESISTOR_FILE):
        sources, bad = noise_sources(os.path.join(folder, name))
        checked += len(sources)
        negative += [f"{name}: {source}" for source in bad]
    if negative:
        raise NoiseError("noise reads negative or NaN: " + ", ".join(negative))

    seconds = integration_time(os.path.join(folder, INTEGRATION_FILE))
    bandwidth = 1.0 / (2.0 * seconds)
    comparator = read_columns(os.path.join(folder, COMPARATOR_FILE), ["frequency", "inoise_spectrum"])
    lowpass = read_columns(os.path.join(folder, LOWPASS_FILE), ["frequency", "onoise_spectrum"])
    comparator_power = band_power(comparator["frequency"], comparator["inoise_spectrum"], bandwidth)
    lowpass_power = band_power(lowpass["frequency"], lowpass["onoise_spectrum"], bandwidth)

    return {
        "noise_bandwidth_mhz": bandwidth / 1e6,
        "comparator_share_uv": math.sqrt(comparator_power) * 1e6,
        "lowpass_share_uv": math.sqrt(lowpass_power) * 1e6,
        "comparator_input_v_rms": math.sqrt(comparator_power + lowpass_power),
        "noise_sources_checked": checked,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        figures = comparator_input_noise(args.dir)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
