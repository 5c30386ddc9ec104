"""Records of the calibration from the fitted model of each corner.

Mismatch seeds, EVM on random symbol streams, phase error across the band and the
trim curve, written to one JSON file. Every figure here comes from the model, whose
comparator noise is an estimate from .noise and not a simulated figure.
"""

import argparse
import json
import math
import os
import shlex
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vq_model import (BAND_HZ, CODES, TAPS, Model, ModelError,  # noqa: E402
                      amplitude_imbalance_db, iq_skew_deg, phase_error_deg)

FIT_FILE = "model_fit.json"
SEED_BASE = 20250
SYMBOL_SEED_BASE = 40250
PERCENTILES = (50, 90, 99, 99.9)
BAND_STEP_HZ = 10e6

# Mismatch of one device, sigma, from the kit's combined continuous models (global
# models, "Matching constants"): res_high_po 2.06 % um, cap_mim_m3_1 0.47 % um and
# nfet_01v8 threshold 3.36 mV um, each over the square root of the device's area.
RESISTOR_MATCHING_UM = 2.06e-2
CAPACITOR_MATCHING_UM = 0.47e-2
NFET_VT_MATCHING_V_UM = 3.356e-3
R1_AREA_UM2 = 2.85 * 6.7
R2_AREA_UM2 = 2.85 * 10.1
C1_AREA_UM2 = 6.3 * 6.3
C2_AREA_UM2 = 5.5 * 5.5
SHUNT_AREA_UM2 = 3.8 * 0.5

# loop terms, sigma: dV 8 % and detector null 0.5 degree at 3 sigma, comparator offset
# 1.50 mV from the offset bench's 30 samples at tt
DAC_STEP_SIGMA = 0.08 / 3
NULL_SIGMA_DEG = 0.5 / 3
OFFSET_SIGMA_V = 1.50e-3

# Gray coding of (i_data, q_data) to the tap that is sent
GRAY_TAP = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


class RecordError(Exception):
    pass


def fit_path(argument):
    """The fit file itself, or the one fit file anywhere under a run folder."""
    if not os.path.isdir(argument):
        if not os.path.isfile(argument):
            raise RecordError(f"{argument}: missing")
        return argument
    found = [os.path.join(folder, FIT_FILE) for folder, _, names in sorted(os.walk(argument)) if FIT_FILE in names]
    if len(found) != 1:
        raise RecordError(f"{argument}: {len(found)} copies of {FIT_FILE}, expected one")
    return found[0]


def read_fit(path):
    try:
        with open(path) as handle:
            fit = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    for key in ("corner", "fc_hz", "trim", "detector", "noise", "model"):
        if key not in fit:
            raise RecordError(f"{path}: lacks {key}")
    trim = fit["trim"]
    for key in ("codes", "skew_deg", "vtrim_i", "vtrim_q"):
        values = trim.get(key)
        if not isinstance(values, list) or len(values) != CODES:
            raise RecordError(f"{path}: trim {key} must hold {CODES} values")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise RecordError(f"{path}: trim {key} holds a value that is not a finite number")
    if sorted(trim["codes"]) != list(range(CODES)):
        raise RecordError(f"{path}: trim codes must be 0 to 31")
    noise = fit["noise"].get("comparator_input_v_rms")
    if not isinstance(noise, (int, float)) or not math.isfinite(noise) or noise < 0:
        raise RecordError(f"{path}: comparator noise must be a number of at least zero")
    try:
        model = Model.from_dict(fit["model"])
    except ModelError as error:
        raise RecordError(f"{path}: model unusable ({error})") from None
    if not math.isfinite(model.fit_residual_deg):
        raise RecordError(f"{path}: the model carries no fit residual")
    return fit, model


def draw_seed(model, rng, noise_v):
    """One mismatch sample of the model."""
    def relative(area, count=4):
        return rng.standard_normal(count) * RESISTOR_MATCHING_UM / math.sqrt(area)

    return model.varied(
        r1=relative(R1_AREA_UM2),
        r2=relative(R2_AREA_UM2),
        c1=rng.standard_normal(4) * CAPACITOR_MATCHING_UM / math.sqrt(C1_AREA_UM2),
        c2=rng.standard_normal(4) * CAPACITOR_MATCHING_UM / math.sqrt(C2_AREA_UM2),
        turn_on_shift_v=rng.standard_normal(4) * NFET_VT_MATCHING_V_UM / math.sqrt(SHUNT_AREA_UM2),
        dac_scale=1 + DAC_STEP_SIGMA * rng.standard_normal(),
        null_shift_deg=NULL_SIGMA_DEG * rng.standard_normal(),
        threshold_v=model.comparator_threshold_v + OFFSET_SIGMA_V * rng.standard_normal(),
        noise_v=noise_v,
    )


def symbol_stream(rng, count):
    """Tap index of each symbol of a random Gray-coded QPSK stream."""
    bits = rng.integers(0, 2, size=(count, 2))
    lookup = np.zeros((2, 2), dtype=int)
    for (i_bit, q_bit), tap in GRAY_TAP.items():
        lookup[i_bit, q_bit] = tap
    return lookup[bits[:, 0], bits[:, 1]]


def evm(taps, symbols):
    """rms and worst EVM (%) of the sent taps against the ideal constellation.

    The ideal point of symbol n is g j^n, with the complex gain g fitted by least
    squares over the stream, as a receiver's gain and carrier-phase recovery would.
    """
    ideal = 1j ** symbols
    sent = taps[symbols]
    gain = np.vdot(ideal, sent) / np.vdot(ideal, ideal)
    error = np.abs(sent - gain * ideal)
    reference = abs(gain)
    return 100 * math.sqrt(np.mean(error ** 2)) / reference, 100 * float(np.max(error)) / reference


def percentiles(values):
    values = np.asarray(values, dtype=float)
    figures = {f"p{p:g}": float(np.percentile(values, p)) for p in PERCENTILES}
    figures["worst"] = float(np.max(values))
    figures["mean"] = float(np.mean(values))
    return figures


def at_frequency(model, fc_hz):
    shifted = Model.from_dict(model.to_dict())
    shifted.fc_hz = fc_hz
    return shifted


# the last bin also takes every error past its edge
ERROR_HISTOGRAM_EDGES_DEG = np.linspace(0.0, 6.0, 61)


def corner_records(fit, model, seeds, symbols):
    corner = fit["corner"]
    noise = float(fit["noise"]["comparator_input_v_rms"])
    model.comparator_noise_v = noise
    codes = np.arange(CODES)

    # nominal loop, noiseless
    code, trials = model.search()
    nominal_taps = model.taps(code)
    stream = symbol_stream(np.random.default_rng(SYMBOL_SEED_BASE), symbols)
    nominal_evm = evm(nominal_taps, stream)

    # band, held at the code found at the carrier and searched again at each frequency
    band = []
    count = int(round((BAND_HZ[1] - BAND_HZ[0]) / BAND_STEP_HZ)) + 1
    for fc_hz in np.linspace(BAND_HZ[0], BAND_HZ[1], count):
        shifted = at_frequency(model, fc_hz)
        own_code, _ = shifted.search()
        band.append({"fc_hz": float(fc_hz),
                     "phase_error_deg": shifted.phase_error_deg(code),
                     "skew_deg": shifted.skew_deg(code),
                     "amplitude_imbalance_db": shifted.amplitude_imbalance_db(code),
                     "searched_code": own_code,
                     "searched_phase_error_deg": shifted.phase_error_deg(own_code)})

    # mismatch seeds
    calibrated_skew, calibrated_error, imbalance, evm_rms, evm_worst = [], [], [], [], []
    finals, bests = [], []
    for seed in range(seeds):
        rng = np.random.default_rng([SEED_BASE, seed])
        sample = draw_seed(model, rng, noise)
        final, _ = sample.search(rng)
        skews = sample.skew_deg(codes)
        taps = sample.taps(final)
        finals.append(final)
        bests.append(int(np.argmin(np.abs(skews))))
        calibrated_skew.append(abs(float(skews[final])))
        calibrated_error.append(phase_error_deg(taps))
        imbalance.append(amplitude_imbalance_db(taps))
        rms, worst = evm(taps, symbol_stream(np.random.default_rng([SYMBOL_SEED_BASE, seed]), symbols))
        evm_rms.append(rms)
        evm_worst.append(worst)
    finals = np.array(finals)
    bests = np.array(bests)
    runaway = np.flatnonzero((finals == 0) | (finals == CODES - 1))

    return {
        "fc_hz": model.fc_hz,
        "vdd": fit.get("vdd"),
        "temp": fit.get("temp"),
        "fit_residual_deg": model.fit_residual_deg,
        "comparator_noise_v_rms": noise,
        "comparator_noise_source": fit["noise"].get("source", "fit file"),
        "nominal": {
            "final_code": code,
            "trials": [{"code": t.code, "skew_deg": t.skew_deg, "comparator_input_v": t.comparator_input_v,
                        "decision": t.decision} for t in trials],
            "best_code": model.best_code(),
            "calibrated_skew_deg": model.skew_deg(code),
            "calibrated_phase_error_deg": model.phase_error_deg(code),
            "amplitude_imbalance_db": model.amplitude_imbalance_db(code),
            "taps": {name: {"amplitude": float(abs(p)), "phase_deg": float(np.degrees(np.angle(p)))}
                     for name, p in zip(TAPS, nominal_taps)},
            "evm_rms_pct": nominal_evm[0],
            "evm_worst_pct": nominal_evm[1],
        },
        "seeds": {
            "count": seeds,
            "calibrated_abs_skew_deg": percentiles(calibrated_skew),
            "calibrated_phase_error_deg": percentiles(calibrated_error),
            "amplitude_imbalance_db": percentiles(imbalance),
            "evm_rms_pct": percentiles(evm_rms),
            "evm_worst_symbol_pct": percentiles(evm_worst),
            "within_one_step_share": float(np.mean(np.abs(finals - bests) <= 1)),
            "out_of_range_share": float(len(runaway) / seeds),
            "out_of_range_seeds": [int(seed) for seed in runaway],
            "final_code_histogram": [int(n) for n in np.bincount(finals, minlength=CODES)],
            "calibrated_phase_error_histogram": {
                "edges_deg": [float(edge) for edge in ERROR_HISTOGRAM_EDGES_DEG],
                "counts": [int(n) for n in np.histogram(np.clip(calibrated_error, 0, ERROR_HISTOGRAM_EDGES_DEG[-1]),
                                                        ERROR_HISTOGRAM_EDGES_DEG)[0]],
            },
        },
        "band": band,
        "trim": {
            "codes": list(range(CODES)),
            "model_skew_deg": [float(value) for value in model.skew_deg(codes)],
            "transistor_skew_deg": [float(value) for value in
                                    np.asarray(fit["trim"]["skew_deg"])[np.argsort(fit["trim"]["codes"])]],
        },
    }


def command_line(argv):
    return " ".join(shlex.quote(part) for part in ["python3", "model/records.py", *argv])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", help=f"{FIT_FILE} files, or folders that hold one")
    parser.add_argument("--seeds", type=int, default=1000)
    parser.add_argument("--symbols", type=int, default=10000)
    parser.add_argument("--out", default="doc/model/records.json")
    parser.add_argument("--generated-by", default=None,
                        help="command recorded as generated_by (default: this command line)")
    args = parser.parse_args(argv)
    if args.seeds < 1 or args.symbols < 1:
        parser.error("--seeds and --symbols must be positive")

    records = {
        "generated_by": args.generated_by or command_line(argv),
        "note": "generated by model/records.py; every figure is from the model fitted to the "
                "transistor runs named in each fit file",
        "mismatch_sigma": {
            "res_high_po_pct_um": 100 * RESISTOR_MATCHING_UM,
            "cap_mim_m3_1_pct_um": 100 * CAPACITOR_MATCHING_UM,
            "nfet_01v8_vt_mv_um": 1e3 * NFET_VT_MATCHING_V_UM,
            "dac_step_pct": 100 * DAC_STEP_SIGMA,
            "detector_null_deg": NULL_SIGMA_DEG,
            "comparator_offset_mv": 1e3 * OFFSET_SIGMA_V,
        },
        "seeds": args.seeds,
        "symbols": args.symbols,
        "corners": {},
        "failures": [],
    }

    for argument in args.fits:
        try:
            fit, model = read_fit(fit_path(argument))
            corner = fit["corner"]
            if corner in records["corners"]:
                raise RecordError(f"{argument}: corner {corner} given twice")
            records["corners"][corner] = corner_records(fit, model, args.seeds, args.symbols)
        except (RecordError, ModelError) as error:
            records["failures"].append(str(error))

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump(records, handle, indent=1)
        handle.write("\n")

    print(f"records: {args.out}")
    for corner, record in records["corners"].items():
        nominal, seeds = record["nominal"], record["seeds"]
        print(f"{corner}: fit rms {record['fit_residual_deg']:.3f} deg, code {nominal['final_code']}, "
              f"calibrated {nominal['calibrated_phase_error_deg']:.2f} deg, EVM {nominal['evm_rms_pct']:.2f} %")
        print(f"  {seeds['count']} seeds: phase error p50 {seeds['calibrated_phase_error_deg']['p50']:.2f}, "
              f"p99 {seeds['calibrated_phase_error_deg']['p99']:.2f}, "
              f"worst {seeds['calibrated_phase_error_deg']['worst']:.2f} deg; "
              f"within one step {100 * seeds['within_one_step_share']:.1f} %, "
              f"out of range {len(seeds['out_of_range_seeds'])}; "
              f"EVM rms p99 {seeds['evm_rms_pct']['p99']:.2f} %")
        worst_band = max(record["band"], key=lambda point: point["phase_error_deg"])
        print(f"  band: worst {worst_band['phase_error_deg']:.2f} deg at {worst_band['fc_hz'] / 1e9:.2f} GHz "
              f"with the code held")
    runaway = sum(len(record["seeds"]["out_of_range_seeds"]) for record in records["corners"].values())
    print(f"failures: {len(records['failures'])} fit files, {runaway} seeds out of range")
    for failure in records["failures"]:
        print(f"  {failure}")
    return 1 if records["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
