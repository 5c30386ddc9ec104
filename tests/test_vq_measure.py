import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import vq_measure as vm  # noqa: E402

FC = 2.44e9
VDD = 1.8


def carrier(time, amplitude, phase_deg, fc=FC, offset=0.3):
    return offset + amplitude * np.cos(2 * math.pi * fc * time + np.radians(phase_deg))


def uneven_time(stop, step=10e-12, seed=1):
    # ngspice steps are uneven, so the fit must not lean on a uniform grid
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# carrier fit

def test_fit_reads_amplitude_and_phase():
    time = uneven_time(20e-9)
    amplitude, phase = vm.fit_carrier(time, carrier(time, 0.2, 37.0), FC, 2e-9, 18e-9)
    assert amplitude == pytest.approx(0.2, rel=5e-3)
    assert phase == pytest.approx(37.0, abs=0.05)


def test_fit_phase_sign_follows_lead():
    time = uneven_time(10e-9)
    _, lead = vm.fit_carrier(time, carrier(time, 0.1, 30.0), FC, 1e-9, 9e-9)
    _, lag = vm.fit_carrier(time, carrier(time, 0.1, -30.0), FC, 1e-9, 9e-9)
    assert lead == pytest.approx(30.0, abs=0.05)
    assert lag == pytest.approx(-30.0, abs=0.05)


def test_fit_rejects_window_outside_data():
    time = uneven_time(5e-9)
    with pytest.raises(vm.MeasureError):
        vm.fit_carrier(time, carrier(time, 0.1, 0.0), FC, 1e-9, 8e-9)


def test_fit_rejects_window_shorter_than_a_cycle():
    time = uneven_time(5e-9)
    with pytest.raises(vm.MeasureError):
        vm.fit_carrier(time, carrier(time, 0.1, 0.0), FC, 1e-9, 1.2e-9)


# phase error

def test_skewed_quadrature_reads_five_degrees():
    assert vm.phase_error([0, 95, 180, 275]) == pytest.approx(5.0, abs=1e-9)


def test_three_degree_imbalance_reads_three():
    assert vm.phase_error([0, 90, 183, 270]) == pytest.approx(3.0, abs=1e-9)


def test_phase_error_not_halved_by_mean_rotation():
    # a mean-rotation grid fit would read 2.5 here
    assert vm.phase_error([10, 105, 190, 285]) == pytest.approx(5.0, abs=1e-9)


def test_phase_error_picks_worst_in_both_orders():
    assert vm.phase_error([0, 92, 180, 276]) == pytest.approx(6.0, abs=1e-9)
    assert vm.phase_error([0, 96, 180, 272]) == pytest.approx(6.0, abs=1e-9)


def test_phase_error_wraps_across_180():
    assert vm.phase_error([170, 262, 350, 80]) == pytest.approx(2.0, abs=1e-9)


def test_reversed_order_reads_large():
    assert vm.phase_error([0, 270, 180, 90]) == pytest.approx(180.0, abs=1e-9)
    assert not vm.symbols_in_order([0, 270, 180, 90])
    assert vm.symbols_in_order([0, 95, 180, 275])


def test_phase_error_needs_four_symbols():
    with pytest.raises(vm.MeasureError):
        vm.phase_error([0, 90, 180])


def test_iq_skew_sign():
    assert vm.iq_skew([0, 95, 180, 275]) == pytest.approx(5.0)
    assert vm.iq_skew([0, 85, 180, 265]) == pytest.approx(-5.0)


# amplitude and power

def test_amplitude_imbalance_both_orders():
    assert vm.amplitude_imbalance_db([1.0, 2.0, 1.5, 1.2]) == pytest.approx(6.0206, abs=1e-3)
    assert vm.amplitude_imbalance_db([2.0, 1.0, 1.2, 1.5]) == pytest.approx(6.0206, abs=1e-3)


def test_power_of_smallest_symbol():
    # 0.1 V peak into 50 ohm is 0.1 mW, -10 dBm
    assert vm.power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert vm.power_dbm(0.2) == pytest.approx(-3.9794, abs=1e-3)


def test_zero_amplitude_fails():
    with pytest.raises(vm.MeasureError):
        vm.amplitude_imbalance_db([0.1, 0.0, 0.1, 0.1])
    with pytest.raises(vm.MeasureError):
        vm.power_dbm(0.0)


# edges

def test_crossing_time_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 3e-9) & (time < 7e-9), VDD, 0.0)
    assert vm.crossing_time(time, value, VDD / 2) == pytest.approx(3e-9, abs=2e-11)
    assert vm.crossing_time(time, value, VDD / 2, rising=False) == pytest.approx(7e-9, abs=2e-11)
    assert vm.crossing_time(time, value, VDD / 2, after=4e-9) is None


# ready time

def ramp_envelope(time, t_start, t_settle, final):
    return np.clip((time - t_start) / (t_settle - t_start), 0.0, 1.0) * final


def test_ready_time_follows_settling():
    time = uneven_time(400e-9)
    amplitude = ramp_envelope(time, 100e-9, 200e-9, 0.1)
    value = amplitude * np.cos(2 * math.pi * FC * time)
    # within 1 dB at 0.891 of final, reached at 189 ns
    ready = vm.ready_time(time, value, FC, 20e-9, 120e-9, 380e-9)
    assert ready == pytest.approx(169e-9, abs=1.5e-9)


def test_ready_time_is_done_when_output_settled_first():
    time = uneven_time(400e-9)
    value = 0.1 * np.cos(2 * math.pi * FC * time)
    assert vm.ready_time(time, value, FC, 20e-9, 300e-9, 380e-9) == pytest.approx(280e-9)


def test_ready_time_ignores_later_symbols():
    # a 3 dB dip after the first symbol changes must not count
    time = uneven_time(500e-9)
    amplitude = np.where(time < 400e-9, ramp_envelope(time, 100e-9, 200e-9, 0.1), 0.07)
    value = amplitude * np.cos(2 * math.pi * FC * time)
    ready = vm.ready_time(time, value, FC, 20e-9, 120e-9, 400e-9)
    assert ready == pytest.approx(169e-9, abs=1.5e-9)


# trim

def test_trim_authority_takes_weaker_side():
    skews = [-0.6 * (code - 16) for code in range(32)]
    skews[0] = 12.0
    figures = vm.trim_figures(skews)
    assert figures["authority_deg"] == pytest.approx(9.0)
    mirrored = [-value for value in skews]
    assert vm.trim_figures(mirrored)["authority_deg"] == pytest.approx(9.0)


def test_trim_step_finds_largest_both_orders():
    skews = [0.5 * code for code in range(32)]
    skews[20] += 0.7
    assert vm.trim_figures(skews)["step_max_deg"] == pytest.approx(1.2)
    assert vm.trim_figures(skews[::-1])["step_max_deg"] == pytest.approx(1.2)


def test_trim_needs_32_codes():
    with pytest.raises(vm.MeasureError):
        vm.trim_figures([0.0] * 31)


def write_trim(path, skew_of_code, lead=12e-9, dwell=8e-9, unsettled_deg=3.0, codes=range(32),
               glitch=True):
    """Trim record: the taps carry the code's skew only after the first 2 ns of its dwell."""
    codes = list(codes)
    stop = lead + (len(codes) - 1) * dwell
    time = uneven_time(stop)
    starts = [0.0] + [lead + k * dwell for k in range(len(codes) - 1)]
    index = np.searchsorted(starts, time, side="right") - 1
    code = np.array(codes)[index]
    since = time - np.array(starts)[index]
    skew = np.array([skew_of_code(value) for value in codes])[index]
    skew = np.where(since < 2e-9, skew + unsettled_deg, skew)
    if glitch:
        # 15 to 16 passes through 31 for 0.3 ns, as unequal bit delays do
        at = lead + 15 * dwell
        code = np.where((codes == list(range(32))) & (time >= at) & (time < at + 0.3e-9), 31, code)
    taps = [carrier(time, 0.3, 0.0), carrier(time, 0.3, 90.0 + skew),
            carrier(time, 0.3, 180.0), carrier(time, 0.3, 270.0 + skew)]
    bits = [((code >> bit) & 1) * VDD for bit in range(4, -1, -1)]
    columns = taps + [np.full_like(time, FC / 1e9), np.full_like(time, VDD)] + bits
    np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]))


def test_trim_record_reads_each_code(tmp_path):
    write_trim(tmp_path / "trim.dat", lambda code: 0.6 * (code - 16) + (0.4 if code == 25 else 0.0))
    figures = vm.bench_figures("trim", str(tmp_path))
    assert figures["authority_high_deg"] == pytest.approx(9.0, abs=0.02)
    assert figures["authority_low_deg"] == pytest.approx(-9.6, abs=0.02)
    assert figures["authority_deg"] == pytest.approx(9.0, abs=0.02)
    assert figures["step_max_deg"] == pytest.approx(1.0, abs=0.05)


def test_trim_record_in_falling_order(tmp_path):
    write_trim(tmp_path / "trim.dat", lambda code: 0.6 * (code - 16) + (0.4 if code == 25 else 0.0),
               codes=range(31, -1, -1))
    figures = vm.bench_figures("trim", str(tmp_path))
    assert figures["authority_high_deg"] == pytest.approx(9.0, abs=0.02)
    assert figures["step_max_deg"] == pytest.approx(1.0, abs=0.05)


def test_trim_record_with_a_missing_code_fails(tmp_path):
    write_trim(tmp_path / "trim.dat", lambda code: 0.5 * code, codes=[c for c in range(32) if c != 7],
               glitch=False)
    assert vm.main(["trim", "--dir", str(tmp_path)]) == 1


def test_trim_record_with_short_dwell_fails(tmp_path):
    write_trim(tmp_path / "trim.dat", lambda code: 0.5 * code, dwell=5e-9)
    assert vm.main(["trim", "--dir", str(tmp_path)]) == 1


def test_missing_trim_record_fails(tmp_path):
    assert vm.main(["trim", "--dir", str(tmp_path)]) == 1


def test_garbled_trim_record_fails(tmp_path):
    (tmp_path / "trim.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["trim", "--dir", str(tmp_path)]) == 1


def test_trim_record_with_a_repeated_code_fails(tmp_path):
    codes = list(range(16)) + [3] + list(range(16, 32))
    write_trim(tmp_path / "trim.dat", lambda code: 0.5 * code, codes=codes, glitch=False)
    assert vm.main(["trim", "--dir", str(tmp_path)]) == 1


def test_trim_step_sign_does_not_matter():
    rising = [0.5 * code for code in range(32)]
    falling = [-value for value in rising]
    assert vm.trim_figures(rising)["step_max_deg"] == pytest.approx(0.5)
    assert vm.trim_figures(falling)["step_max_deg"] == pytest.approx(0.5)
    assert vm.trim_figures(rising)["authority_high_deg"] == pytest.approx(7.5)
    assert vm.trim_figures(falling)["authority_high_deg"] == pytest.approx(-7.5)


# whole wake record

CLOCK_PERIOD = 40e-9
KICK = 40e-3


def search_record(time, done_at, null_code=21.3, gain=4e-3, step_deg=0.5, follow_cmp=True,
                  extra_cycles=0):
    """Clock, comparator, low-pass and code of a five-bit search that ends just before done.

    The low-pass differential is gain times the trial's skew until the comparator's sampling edge,
    then jumps by KICK until the decision edge, so a margin read at the wrong edge is off by 40 mV.
    cmp holds the sampled decision from the sampling edge and the opposite after the decision edge.
    Returns the record's columns and the code at every time.
    """
    edges = 20e-9 + CLOCK_PERIOD * np.arange(int((done_at - 20e-9) / CLOCK_PERIOD) + 1)
    last = edges[-1] if edges[-1] < done_at else edges[-2]
    start = last - 15 * CLOCK_PERIOD
    clock = np.where((time >= 20e-9) & (np.mod(time - 20e-9, CLOCK_PERIOD) < CLOCK_PERIOD / 2), VDD, 0.0)
    cmp_en = np.where((time > start + 1e-9) & (time < last + 1e-9 + extra_cycles * CLOCK_PERIOD), VDD, 0.0)

    difference = np.zeros_like(time)
    cmp = np.zeros_like(time)
    code = np.full(time.shape, 16)
    trial = 16
    for index in range(5):
        bit = 4 - index
        previous = start + 3 * index * CLOCK_PERIOD
        sample = previous + 2 * CLOCK_PERIOD
        decide = sample + CLOCK_PERIOD
        margin = gain * step_deg * (null_code - trial)
        high = margin > 0
        difference[(time > previous + 1e-9) & (time <= sample)] = margin
        difference[(time > sample) & (time <= decide + 1e-9)] = margin + KICK
        cmp[(time > sample + 0.3e-9) & (time <= decide + 0.3e-9)] = VDD * high
        cmp[(time > decide + 0.3e-9) & (time <= decide + 20e-9)] = VDD * (not high)
        kept = high if follow_cmp else not high
        following = trial if kept else trial - (1 << bit)
        if bit > 0:
            following += 1 << (bit - 1)
        code[time > decide + 1e-9] = following
        trial = following
    bits = [((code >> bit) & 1) * VDD for bit in range(4, -1, -1)]
    columns = [clock, cmp, cmp_en, 0.4 + difference / 2, 0.4 - difference / 2] + bits + \
        [np.full_like(time, VDD)]
    return columns, code


def write_wake(path, skew_deg=5.0, done_at=1.0e-6, error=False, order=(0, 90, 180, 270),
               amplitudes=(0.1, 0.1, 0.1, 0.1), tap_skew_deg=1.5, selected_lag_deg=10.0,
               partner_lag_deg=0.8, null_code=21.3, step_deg=0.5, follow_cmp=True, extra_cycles=0):
    t_en = 20e-9
    first_end = done_at + 100e-9
    ends = [first_end, first_end + 60e-9, first_end + 120e-9, first_end + 180e-9]
    time = uneven_time(ends[-1])
    nominal = {0: 0.0, 90: 90.0 + skew_deg, 180: 180.0, 270: 270.0 + skew_deg}
    bits = {0: (0, 0), 90: (0, 1), 180: (1, 1), 270: (1, 0)}
    rf_out = np.zeros_like(time)
    i_data = np.zeros_like(time)
    q_data = np.zeros_like(time)
    begin = 0.0
    for symbol, amplitude, end in zip(order, amplitudes, ends):
        inside = (time >= begin) & (time <= end)
        rf_out[inside] = carrier(time[inside], amplitude, nominal[symbol], offset=0.0)
        i_data[inside] = bits[symbol][0] * VDD
        q_data[inside] = bits[symbol][1] * VDD
        begin = end
    rf_out[time < done_at] *= 0.01
    en = np.where(time > t_en, VDD, 0.0)
    done = np.where(time > done_at, VDD, 0.0)
    cal_error = np.where((time > done_at) & error, VDD, 0.0)
    columns = [rf_out, en, done, cal_error, i_data, q_data,
               np.full_like(time, VDD), np.full_like(time, FC / 1e9)]
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)

    search, code = search_record(time, done_at, null_code=null_code, step_deg=step_deg,
                                 follow_cmp=follow_cmp, extra_cycles=extra_cycles)
    data = np.column_stack([x for column in search for x in (time, column)])
    np.savetxt(os.path.join(os.path.dirname(path), "wake_search.dat"), data)

    # taps follow the trial code during the search and settle to their calibrated skew once done
    # rises, the selected tap lags by the load and its pair partner by a little
    symbol_at = np.full(time.shape, -1)
    begin = 0.0
    for symbol, end in zip(order, ends):
        symbol_at[(time >= begin) & (time <= end)] = symbol
        begin = end
    taps = []
    for nominal_phase, skewed in ((0.0, 0.0), (90.0, 1.0), (180.0, 0.0), (270.0, 1.0)):
        partner = (nominal_phase + 180.0) % 360.0
        loaded = np.where((symbol_at == nominal_phase) & (time > done_at), selected_lag_deg, 0.0)
        loaded += np.where((symbol_at == partner) & (time > done_at), partner_lag_deg, 0.0)
        final = carrier(time, 0.3, nominal_phase + skewed * tap_skew_deg - loaded)
        early = carrier(time, 0.3, nominal_phase + skewed * step_deg * (null_code - code))
        taps.append(np.where(time > done_at, final, early))
    columns = taps + [np.full_like(time, FC / 1e9)]
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(os.path.join(os.path.dirname(path), "wake_taps.dat"), data)


def test_wake_tap_skew_ignores_the_selected_tap_load(tmp_path):
    write_wake(tmp_path / "wake.dat", tap_skew_deg=0.4, selected_lag_deg=12.0)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(0.4, abs=0.05)
    write_wake(tmp_path / "wake.dat", tap_skew_deg=0.4, selected_lag_deg=-6.0)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(0.4, abs=0.05)


def test_wake_tap_skew_ignores_the_pair_partner_load(tmp_path):
    write_wake(tmp_path / "wake.dat", tap_skew_deg=-0.6, selected_lag_deg=11.0, partner_lag_deg=2.0)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(-0.6, abs=0.05)
    write_wake(tmp_path / "wake.dat", tap_skew_deg=-0.6, selected_lag_deg=11.0, partner_lag_deg=-2.0)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(-0.6, abs=0.05)


def test_wake_tap_skew_needs_every_symbol(tmp_path):
    write_wake(tmp_path / "wake.dat", order=(0, 90, 270, 90))
    table = vm.read_table(str(tmp_path / "wake.dat"), vm.WAKE_COLUMNS)
    taps = vm.read_table(str(tmp_path / "wake_taps.dat"), vm.TAP_COLUMNS)
    with pytest.raises(vm.MeasureError):
        vm.idle_tap_skew(taps, table, FC, VDD)


def test_wake_reads_calibrated_tap_skew(tmp_path):
    write_wake(tmp_path / "wake.dat", tap_skew_deg=1.5)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(1.5, abs=0.05)
    write_wake(tmp_path / "wake.dat", tap_skew_deg=-0.7)
    assert vm.bench_figures("wake", str(tmp_path))["tap_skew_deg"] == pytest.approx(-0.7, abs=0.05)


def test_wake_without_taps_fails(tmp_path):
    write_wake(tmp_path / "wake.dat")
    os.remove(tmp_path / "wake_taps.dat")
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_figures_from_record(tmp_path):
    write_wake(tmp_path / "wake.dat", skew_deg=5.0)
    figures = vm.bench_figures("wake", str(tmp_path))
    assert figures["phase_error_deg"] == pytest.approx(5.0, abs=0.1)
    assert figures["function_ok"] == 1
    assert figures["pout_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["t_ready_us"] == pytest.approx(0.98, abs=0.002)


def test_wake_smallest_symbol_sets_power(tmp_path):
    write_wake(tmp_path / "wake.dat", amplitudes=(0.1, 0.05, 0.1, 0.1))
    figures = vm.bench_figures("wake", str(tmp_path))
    assert figures["pout_dbm"] == pytest.approx(-16.02, abs=0.05)
    assert figures["amp_imbalance_db"] == pytest.approx(6.02, abs=0.05)


def test_wake_cal_error_fails_function(tmp_path):
    write_wake(tmp_path / "wake.dat", error=True)
    assert vm.bench_figures("wake", str(tmp_path))["function_ok"] == 0


def test_wake_symbols_out_of_order_fail(tmp_path):
    write_wake(tmp_path / "wake.dat", order=(0, 270, 180, 90))
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("wake", str(tmp_path))


def test_missing_record_fails(tmp_path):
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wake.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_truncated_columns_fail(tmp_path):
    np.savetxt(tmp_path / "wake.dat", np.zeros((10, 6)))
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


# detector

def test_detector_gain_and_null():
    figures = vm.detector_figures([(3.0, 0.0165), (-2.0, -0.0085)])
    assert figures["gain_mv_per_deg"] == pytest.approx(5.0)
    assert figures["null_signed_deg"] == pytest.approx(-0.3)
    assert figures["null_deg"] == pytest.approx(0.3)


def test_detector_codes_in_either_order():
    forward = vm.detector_figures([(3.0, 0.0165), (-2.0, -0.0085)])
    backward = vm.detector_figures([(-2.0, -0.0085), (3.0, 0.0165)])
    assert forward == pytest.approx(backward)


def test_detector_wrong_sign_reads_negative_gain():
    assert vm.detector_figures([(3.0, -0.0165), (-2.0, 0.0085)])["gain_mv_per_deg"] < 0


def test_detector_without_skew_change_fails():
    with pytest.raises(vm.MeasureError):
        vm.detector_figures([(1.0, 0.01), (1.05, 0.02)])


# comparator threshold in the loop

def clocked_comparator(threshold, first=-5.5e-3, step=1e-3, decisions=12, polarity=1, kick=3e-3):
    """Clock, input and latched decision of a comparator under a stepped ramp.

    The input moves between edges and dips after each edge, as the kickback does.
    """
    period = 40e-9
    edges = 20e-9 + period * np.arange(decisions + 3)
    time = uneven_time(edges[-1] + 10e-9, step=0.1e-9)
    phase = np.mod(time - edges[0], period)
    clock = np.where((time >= edges[0]) & (phase < period / 2), VDD, 0.0)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    level = first + step * np.clip(index - 2, 0, decisions - 1)
    since = time - edges[index]
    difference = level - kick * np.exp(-since / 8e-9) * (time > edges[0])
    sampled = first + step * np.clip(np.arange(len(edges)) - 3, 0, decisions - 1)
    high = polarity * (sampled - threshold) > 0
    latched = np.searchsorted(edges + 1e-9, time, side="right") - 1
    decided = np.where(latched >= 0, high[np.clip(latched, 0, None)], False)
    return time, difference, clock, decided * VDD


def test_threshold_reads_two_millivolts():
    time, difference, clock, decision = clocked_comparator(2e-3)
    threshold = vm.comparator_threshold(time, difference, clock, decision, 95e-9)
    assert threshold == pytest.approx(2e-3, abs=0.1e-3)


def test_threshold_reads_negative_threshold():
    time, difference, clock, decision = clocked_comparator(-3e-3)
    threshold = vm.comparator_threshold(time, difference, clock, decision, 95e-9)
    assert threshold == pytest.approx(-3e-3, abs=0.1e-3)


def test_threshold_with_falling_ramp():
    time, difference, clock, decision = clocked_comparator(2e-3, first=5.5e-3, step=-1e-3)
    threshold = vm.comparator_threshold(time, difference, clock, decision, 95e-9)
    assert threshold == pytest.approx(2e-3, abs=0.1e-3)


def test_threshold_with_crossed_decisions_fails():
    time, difference, clock, decision = clocked_comparator(2e-3, polarity=-1)
    with pytest.raises(vm.MeasureError):
        vm.comparator_threshold(time, difference, clock, decision, 95e-9)


def test_threshold_without_clock_fails():
    time, difference, clock, decision = clocked_comparator(2e-3)
    with pytest.raises(vm.MeasureError):
        vm.comparator_threshold(time, difference, np.zeros_like(clock), decision, 95e-9)


def test_threshold_outside_ramp_fails():
    time, difference, clock, decision = clocked_comparator(20e-3)
    with pytest.raises(vm.MeasureError):
        vm.comparator_threshold(time, difference, clock, decision, 95e-9)


def test_settle_skew_follows_threshold_sign():
    assert vm.settle_skew(-0.5, 4.0, 3.0) == pytest.approx(0.25)
    assert vm.settle_skew(-0.5, 4.0, -3.0) == pytest.approx(-1.25)


def test_settle_skew_with_negative_gain_fails():
    with pytest.raises(vm.MeasureError):
        vm.settle_skew(0.2, -4.0, 1.0)


def write_detector(folder, points=((4.0, 18e-3), (-2.0, -6e-3)), threshold=3e-3):
    time = uneven_time(20e-9)
    for code, (skew, output) in zip(vm.DETECTOR_CODES, points):
        taps = [carrier(time, 0.3, 0.0), carrier(time, 0.3, 90.0 + skew),
                carrier(time, 0.3, 180.0), carrier(time, 0.3, 270.0 + skew)]
        columns = taps + [np.full_like(time, FC / 1e9), np.full_like(time, 0.4 + output / 2),
                          np.full_like(time, 0.4 - output / 2)]
        np.savetxt(folder / f"detector{code}.dat",
                   np.column_stack([x for column in columns for x in (time, column)]))
    time, difference, clock, decision = clocked_comparator(threshold)
    columns = [clock, decision, 0.4 + difference / 2, 0.4 - difference / 2]
    np.savetxt(folder / "threshold.dat", np.column_stack([x for column in columns for x in (time, column)]))


def test_threshold_record_gives_settle_skew(tmp_path):
    write_detector(tmp_path)
    figures = vm.bench_figures("threshold", str(tmp_path))
    assert figures["gain_mv_per_deg"] == pytest.approx(4.0, abs=0.01)
    assert figures["null_signed_deg"] == pytest.approx(-0.5, abs=0.01)
    assert figures["threshold_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["threshold_deg"] == pytest.approx(0.25, abs=0.03)


def test_threshold_record_without_threshold_run_fails(tmp_path):
    write_detector(tmp_path)
    (tmp_path / "threshold.dat").unlink()
    assert vm.main(["threshold", "--dir", str(tmp_path)]) == 1


def test_detector_record_reads_gain_and_null_without_the_threshold_run(tmp_path):
    write_detector(tmp_path, points=((-2.0, -6e-3), (4.0, 18e-3)))
    (tmp_path / "threshold.dat").unlink()
    figures = vm.bench_figures("detector", str(tmp_path))
    assert figures["gain_mv_per_deg"] == pytest.approx(4.0, abs=0.01)
    assert figures["null_signed_deg"] == pytest.approx(-0.5, abs=0.01)
    assert "threshold_mv" not in figures


def test_detector_record_without_a_code_fails(tmp_path):
    write_detector(tmp_path)
    (tmp_path / f"detector{vm.DETECTOR_CODES[1]}.dat").unlink()
    assert vm.main(["detector", "--dir", str(tmp_path)]) == 1

# opposite separations, common mode and balun balance

def phasor(amplitude, phase_deg):
    return amplitude * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))


def test_separation_reads_two_degrees_on_one_pair():
    phasors = [phasor(1, 0), phasor(1, 90), phasor(1, 182), phasor(1, 270)]
    first, second = vm.opposite_separations(phasors)
    assert first == pytest.approx(2.0, abs=1e-9)
    assert second == pytest.approx(0.0, abs=1e-9)


def test_separation_sign_follows_the_lagging_opposite():
    lead = vm.opposite_separations([phasor(1, 0), phasor(1, 93), phasor(1, 180), phasor(1, 270)])
    lag = vm.opposite_separations([phasor(1, 0), phasor(1, 90), phasor(1, 180), phasor(1, 273)])
    assert lead[1] == pytest.approx(-3.0, abs=1e-9)
    assert lag[1] == pytest.approx(3.0, abs=1e-9)


def test_separation_wraps_across_180():
    phasors = [phasor(1, 179), phasor(1, -91), phasor(1, -1.5), phasor(1, 89)]
    assert vm.opposite_separations(phasors) == pytest.approx([-0.5, 0.0], abs=1e-9)


def test_separation_needs_four_nonzero_phasors():
    with pytest.raises(vm.MeasureError):
        vm.opposite_separations([phasor(1, 0), phasor(1, 90), phasor(1, 180)])
    with pytest.raises(vm.MeasureError):
        vm.opposite_separations([phasor(1, 0), phasor(1, 90), 0j, phasor(1, 270)])


def test_common_mode_of_three_percent():
    shared = phasor(0.03, 40)
    phasors = [phasor(1, phase) + shared for phase in (0, 90, 180, 270)]
    assert vm.common_mode_share(phasors) == pytest.approx(0.03, rel=1e-3)


def test_common_mode_ignores_quadrature_skew():
    phasors = [phasor(1, 0), phasor(1, 95), phasor(1, 180), phasor(1, 275)]
    assert vm.common_mode_share(phasors) == pytest.approx(0.0, abs=1e-12)


def test_common_mode_of_one_uneven_pair_in_both_orders():
    # one opposite pair 10 % apart leaves 5 % of the pair's mean amplitude, a quarter over four
    high = [phasor(1.1, 0), phasor(1, 90), phasor(1, 180), phasor(1, 270)]
    low = [phasor(1, 0), phasor(1, 90), phasor(1.1, 180), phasor(1, 270)]
    for phasors in (high, low):
        assert vm.common_mode_share(phasors) == pytest.approx(0.025 / 1.025, rel=1e-6)


def test_common_mode_needs_amplitude():
    with pytest.raises(vm.MeasureError):
        vm.common_mode_share([0j, 0j, 0j, 0j])
    with pytest.raises(vm.MeasureError):
        vm.common_mode_share([phasor(1, 0), phasor(1, 90)])


def test_balance_reads_ratio_and_phase():
    ratio_db, phase_deg = vm.balance(phasor(0.3, 10), phasor(0.3 * 10 ** (0.5 / 20), 191))
    assert ratio_db == pytest.approx(0.5, abs=1e-9)
    assert phase_deg == pytest.approx(1.0, abs=1e-9)


def test_balance_both_orders():
    high, low = phasor(0.4, 0), phasor(0.2, 180)
    assert vm.balance(high, low)[0] == pytest.approx(-6.02, abs=0.01)
    assert vm.balance(low, high)[0] == pytest.approx(6.02, abs=0.01)


def test_balance_in_phase_outputs_read_180_off():
    _, phase_deg = vm.balance(phasor(0.3, 0), phasor(0.3, 0))
    assert abs(phase_deg) == pytest.approx(180.0, abs=1e-9)


def test_balance_needs_both_outputs():
    with pytest.raises(vm.MeasureError):
        vm.balance(phasor(0.3, 0), 0j)
    with pytest.raises(vm.MeasureError):
        vm.balance(0j, phasor(0.3, 0))


def write_steady(folder, skew_of_code, codes=range(32), stop=20e-9, late_deg=3.0):
    """One record per code; the last 4 ns carry the code's skew, earlier samples are off by late_deg."""
    for code in codes:
        time = uneven_time(stop, seed=code + 1)
        skew = np.where(time < stop - vm.TRIM_FIT_S, skew_of_code(code) + late_deg, skew_of_code(code))
        taps = [carrier(time, 0.3, 0.0), carrier(time, 0.3, 90.0 + skew),
                carrier(time, 0.3, 180.0), carrier(time, 0.3, 270.0 + skew)]
        columns = taps + [np.full_like(time, FC / 1e9)]
        np.savetxt(folder / f"trim_steady{code}.dat",
                   np.column_stack([x for column in columns for x in (time, column)]))


def test_steady_trim_reads_each_code_over_its_end(tmp_path):
    write_steady(tmp_path, lambda code: 0.6 * (code - 16) + (0.4 if code == 25 else 0.0))
    figures = vm.bench_figures("trim_steady", str(tmp_path))
    assert figures["authority_high_deg"] == pytest.approx(9.0, abs=0.02)
    assert figures["authority_low_deg"] == pytest.approx(-9.6, abs=0.02)
    assert figures["step_max_deg"] == pytest.approx(1.0, abs=0.05)


def test_steady_trim_with_a_missing_code_fails(tmp_path):
    write_steady(tmp_path, lambda code: 0.5 * code, codes=[c for c in range(32) if c != 7])
    assert vm.main(["trim_steady", "--dir", str(tmp_path)]) == 1


def test_garbled_steady_trim_record_fails(tmp_path):
    write_steady(tmp_path, lambda code: 0.5 * code)
    (tmp_path / "trim_steady3.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["trim_steady", "--dir", str(tmp_path)]) == 1


# trim dac step

def exponential_step(time, edge, start, stop, tau):
    return np.where(time < edge, start, stop + (start - stop) * np.exp(-(time - edge) / tau))


def test_step_time_constant_reads_rising_and_falling():
    time = uneven_time(100e-9, step=20e-12)
    rising = exponential_step(time, 40e-9, 1.0, 1.01, 1.5e-9)
    falling = exponential_step(time, 40e-9, 1.01, 1.0, 3.0e-9)
    assert vm.step_time_constant(time, rising, 40e-9) == pytest.approx(1.5e-9, rel=0.02)
    assert vm.step_time_constant(time, falling, 40e-9) == pytest.approx(3.0e-9, rel=0.02)


def test_step_time_constant_reads_a_decaying_overshoot():
    # the switches' charge kicks the output past its final value, then it decays
    time = uneven_time(100e-9, step=20e-12)
    value = np.where(time < 40e-9, 1.0, 1.01 + 0.02 * np.exp(-(time - 40e-9) / 2e-9))
    assert vm.step_time_constant(time, value, 40e-9) == pytest.approx(2e-9, rel=0.02)


def test_step_that_does_not_settle_fails():
    time = uneven_time(100e-9, step=20e-12)
    ramp = np.where(time < 40e-9, 1.0, 1.0 + 1e6 * (time - 40e-9))
    with pytest.raises(vm.MeasureError):
        vm.step_time_constant(time, ramp, 40e-9)
    with pytest.raises(vm.MeasureError):
        vm.step_time_constant(time, exponential_step(time, 40e-9, 1.0, 1.01, 1e-9), 90e-9)


def write_dac_step(path, tau_i, tau_q, edge=50e-9, stop=150e-9):
    time = uneven_time(stop, step=20e-12)
    code4 = np.where(time < edge - 0.5e-9, 0.0, VDD)
    vtrim_i = exponential_step(time, edge, 1.18, 1.19, tau_i)
    vtrim_q = exponential_step(time, edge, 1.20, 1.19, tau_q)
    columns = [vtrim_i, vtrim_q, code4, np.full_like(time, VDD)]
    np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]))


def test_dac_step_record_gives_the_slower_side_both_orders(tmp_path):
    write_dac_step(tmp_path / "dac_step.dat", 1.2e-9, 2.4e-9)
    figures = vm.bench_figures("dac_step", str(tmp_path))
    assert figures["vtrim_i_step_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["vtrim_q_step_mv"] == pytest.approx(-10.0, abs=0.1)
    assert figures["tau_ns"] == pytest.approx(2.4, rel=0.05)
    write_dac_step(tmp_path / "dac_step.dat", 2.4e-9, 1.2e-9)
    assert vm.bench_figures("dac_step", str(tmp_path))["tau_ns"] == pytest.approx(2.4, rel=0.05)


def test_missing_or_garbled_dac_step_record_fails(tmp_path):
    assert vm.main(["dac_step", "--dir", str(tmp_path)]) == 1
    (tmp_path / "dac_step.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["dac_step", "--dir", str(tmp_path)]) == 1


# reference start-up

def reference_start(time, edge, level, tau):
    # off until the edge, then an exponential rise
    return np.where(time < edge, 0.0, level * (1 - np.exp(-(time - edge) / tau)))


def test_settle_time_reads_a_known_exponential():
    time = uneven_time(1.2e-6, step=0.5e-9)
    value = reference_start(time, 100e-9, 0.17, 40e-9)
    # within 1 % after tau ln(100)
    settle, level = vm.settle_time(time, value, 100e-9, 1.1e-6)
    assert settle == pytest.approx(40e-9 * math.log(100), rel=0.01)
    assert level == pytest.approx(0.17, rel=1e-3)


def test_settle_time_counts_an_overshoot():
    # a jump to 20 % above the level that decays: inside the band after tau ln(20)
    time = uneven_time(1.2e-6, step=0.5e-9)
    value = np.where(time < 100e-9, 0.0, 0.17 * (1 + 0.2 * np.exp(-(time - 100e-9) / 30e-9)))
    assert vm.settle_time(time, value, 100e-9, 1.1e-6)[0] == pytest.approx(30e-9 * math.log(20), rel=0.01)


def test_settle_time_of_a_level_that_still_moves_fails():
    time = uneven_time(1.2e-6, step=0.5e-9)
    with pytest.raises(vm.MeasureError):
        vm.settle_time(time, reference_start(time, 100e-9, 0.17, 300e-9), 100e-9, 1.1e-6)
    with pytest.raises(vm.MeasureError):
        vm.settle_time(time, np.zeros_like(time), 100e-9, 1.1e-6)


def test_settle_time_of_a_reference_that_never_starts_fails():
    # a few millivolts of leakage, flat from the edge on, must not read as an instant start
    time = uneven_time(1.2e-6, step=0.5e-9)
    with pytest.raises(vm.MeasureError):
        vm.settle_time(time, np.full_like(time, 0.004), 100e-9, 1.1e-6)
    with pytest.raises(vm.MeasureError):
        vm.settle_time(time, reference_start(time, 100e-9, 0.02, 20e-9), 100e-9, 1.1e-6)


def write_startup(path, tau_first, tau_en, tau_pd, level=0.17, pd_first=False):
    # the bench's sequence: enable at 100 ns, en low 1.3 to 1.5 us, pd high 2.6 to 2.8 us
    time = uneven_time(3.9e-6, step=0.5e-9)
    en = np.where((time > 100e-9) & ((time < 1.3e-6) | (time > 1.5e-6)), VDD, 0.0)
    pd = np.where((time > 2.6e-6) & (time < 2.8e-6), VDD, 0.0)
    degeneration = np.zeros_like(time)
    for edge, stop, tau in ((100e-9, 1.3e-6, tau_first), (1.5e-6, 2.6e-6, tau_en), (2.8e-6, 4e-6, tau_pd)):
        inside = (time >= edge) & (time < stop)
        degeneration[inside] = reference_start(time[inside], edge, level, tau)
    if pd_first:
        en, pd = pd, en
    columns = [en, pd, degeneration, np.full_like(time, VDD)]
    np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]))


def test_startup_record_reads_each_start_in_its_place(tmp_path):
    write_startup(tmp_path / "startup.dat", 30e-9, 60e-9, 45e-9)
    figures = vm.bench_figures("startup", str(tmp_path))
    ln100 = math.log(100)
    assert figures["settle_ns"] == pytest.approx(30 * ln100, rel=0.02)
    assert figures["restart_en_ns"] == pytest.approx(60 * ln100, rel=0.02)
    assert figures["restart_pd_ns"] == pytest.approx(45 * ln100, rel=0.02)
    assert figures["level_v"] == pytest.approx(0.17, rel=1e-3)
    write_startup(tmp_path / "startup.dat", 60e-9, 30e-9, 45e-9)
    figures = vm.bench_figures("startup", str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(60 * ln100, rel=0.02)
    assert figures["restart_en_ns"] == pytest.approx(30 * ln100, rel=0.02)


def test_startup_record_that_never_switches_off_fails(tmp_path):
    write_startup(tmp_path / "startup.dat", 30e-9, 60e-9, 45e-9)
    data = np.loadtxt(tmp_path / "startup.dat")
    data[:, 5] = np.where(data[:, 0] > 100e-9, 0.17, 0.0)
    np.savetxt(tmp_path / "startup.dat", data)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("startup", str(tmp_path))


def test_startup_that_settles_elsewhere_fails(tmp_path):
    write_startup(tmp_path / "startup.dat", 30e-9, 60e-9, 45e-9)
    data = np.loadtxt(tmp_path / "startup.dat")
    restart = (data[:, 4] > 1.5e-6) & (data[:, 4] < 2.6e-6)
    data[restart, 5] *= 0.8
    np.savetxt(tmp_path / "startup.dat", data)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("startup", str(tmp_path))


def test_startup_record_with_swapped_en_and_pd_fails(tmp_path):
    write_startup(tmp_path / "startup.dat", 30e-9, 60e-9, 45e-9, pd_first=True)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("startup", str(tmp_path))


def write_restart(path, sleeps, taus):
    # first enable at 100 ns, then each (pin, sleep) followed by 1.1 us awake; taus of the reference
    # and of the string's differential for each start in turn
    time = uneven_time(100e-9 + 1.1e-6 * (len(sleeps) + 1) + sum(s for _, s in sleeps), step=0.5e-9)
    en = np.zeros_like(time)
    pd = np.zeros_like(time)
    degeneration = np.zeros_like(time)
    difference = np.zeros_like(time)
    edge = 100e-9
    en[time >= edge] = VDD
    for index, (tau_ref, tau_trim) in enumerate(taus):
        stop = edge + 1.1e-6
        awake = (time >= edge) & (time < stop)
        degeneration[awake] = reference_start(time[awake], edge, 0.17, tau_ref)
        difference[awake] = reference_start(time[awake], edge, -0.09, tau_trim)
        if index < len(sleeps):
            pin, sleep = sleeps[index]
            asleep = (time >= stop) & (time < stop + sleep)
            (en if pin == "en" else pd)[asleep] = 0.0 if pin == "en" else VDD
            edge = stop + sleep
    vtrim_i = 1.2 - difference / 2
    vtrim_q = 1.2 + difference / 2
    columns = [en, pd, degeneration, np.full_like(time, VDD), vtrim_i, vtrim_q]
    np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]))


def test_restart_record_names_each_sleep_and_reads_its_start(tmp_path):
    ln100 = math.log(100)
    write_restart(tmp_path / "restart.dat", [("en", 20e-9), ("pd", 200e-9)],
                  [(30e-9, 20e-9), (60e-9, 25e-9), (45e-9, 50e-9)])
    figures = vm.bench_figures("restart", str(tmp_path))
    assert figures["first_ref_ns"] == pytest.approx(30 * ln100, rel=0.02)
    assert figures["first_trim_ns"] == pytest.approx(20 * ln100, rel=0.02)
    assert figures["en_low_20ns_ref_ns"] == pytest.approx(60 * ln100, rel=0.02)
    assert figures["pd_high_200ns_ref_ns"] == pytest.approx(45 * ln100, rel=0.02)
    assert figures["pd_high_200ns_trim_ns"] == pytest.approx(50 * ln100, rel=0.02)
    assert figures["ref_max_ns"] == pytest.approx(60 * ln100, rel=0.02)
    assert figures["trim_max_ns"] == pytest.approx(50 * ln100, rel=0.02)


def test_restart_worst_in_both_orders(tmp_path):
    ln100 = math.log(100)
    write_restart(tmp_path / "restart.dat", [("en", 50e-9)], [(80e-9, 20e-9), (30e-9, 40e-9)])
    figures = vm.bench_figures("restart", str(tmp_path))
    assert figures["ref_max_ns"] == pytest.approx(80 * ln100, rel=0.02)
    assert figures["trim_max_ns"] == pytest.approx(40 * ln100, rel=0.02)
    write_restart(tmp_path / "restart.dat", [("en", 50e-9)], [(30e-9, 40e-9), (80e-9, 20e-9)])
    figures = vm.bench_figures("restart", str(tmp_path))
    assert figures["ref_max_ns"] == pytest.approx(80 * ln100, rel=0.02)
    assert figures["trim_max_ns"] == pytest.approx(40 * ln100, rel=0.02)


def test_restart_that_settles_elsewhere_fails(tmp_path):
    write_restart(tmp_path / "restart.dat", [("pd", 50e-9)], [(30e-9, 20e-9), (30e-9, 20e-9)])
    data = np.loadtxt(tmp_path / "restart.dat")
    second = data[:, 8] > 1.3e-6
    data[second, 9] += 0.01
    np.savetxt(tmp_path / "restart.dat", data)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("restart", str(tmp_path))


def test_restart_record_that_begins_awake_or_never_wakes_fails(tmp_path):
    write_restart(tmp_path / "restart.dat", [("en", 50e-9)], [(30e-9, 20e-9), (30e-9, 20e-9)])
    data = np.loadtxt(tmp_path / "restart.dat")
    awake = data.copy()
    awake[:, 1] = VDD
    np.savetxt(tmp_path / "restart.dat", awake)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("restart", str(tmp_path))
    asleep = data.copy()
    asleep[:, 1] = 0.0
    np.savetxt(tmp_path / "restart.dat", asleep)
    with pytest.raises(vm.MeasureError):
        vm.bench_figures("restart", str(tmp_path))


@pytest.mark.parametrize("bench", ["startup", "restart"])
def test_missing_or_garbled_start_record_fails(tmp_path, bench):
    assert vm.main([bench, "--dir", str(tmp_path)]) == 1
    (tmp_path / f"{bench}.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main([bench, "--dir", str(tmp_path)]) == 1


# wake search decisions

def test_wake_reads_each_decision(tmp_path):
    write_wake(tmp_path / "wake.dat", null_code=21.3, step_deg=0.5, tap_skew_deg=0.4)
    figures = vm.bench_figures("wake", str(tmp_path))
    codes = [figures[f"decision{n}_code"] for n in range(1, 6)]
    highs = [figures[f"decision{n}_high"] for n in range(1, 6)]
    margins = [figures[f"decision{n}_margin_mv"] for n in range(1, 6)]
    assert codes == [16, 24, 20, 22, 21]
    assert highs == [1, 0, 1, 0, 1]
    # 4 mV/deg times 0.5 deg a code times the distance to code 21.3
    assert margins == pytest.approx([10.6, -5.4, 2.6, -1.4, 0.6], abs=0.01)
    assert figures["decision1_skew_deg"] == pytest.approx(2.65, abs=0.02)
    assert figures["decision5_skew_deg"] == pytest.approx(0.15, abs=0.02)
    assert figures["decision_margin_min_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["decision_low_max_mv"] == pytest.approx(-1.4, abs=0.01)
    assert figures["decision_high_min_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["search_final_code"] == 21
    assert figures["detector_null_code"] == pytest.approx(21.3, abs=0.01)
    assert figures["trim_step_deg"] == pytest.approx(0.5, abs=0.02)
    assert figures["tap_skew_steps"] == pytest.approx(0.8, abs=0.05)


def test_wake_search_that_clears_the_last_bit(tmp_path):
    write_wake(tmp_path / "wake.dat", null_code=10.7, step_deg=0.6, tap_skew_deg=-0.3)
    figures = vm.bench_figures("wake", str(tmp_path))
    assert [figures[f"decision{n}_code"] for n in range(1, 6)] == [16, 8, 12, 10, 11]
    assert [figures[f"decision{n}_high"] for n in range(1, 6)] == [0, 1, 0, 1, 0]
    assert figures["decision5_margin_mv"] == pytest.approx(-0.72, abs=0.01)
    assert figures["search_final_code"] == 10
    assert figures["trim_step_deg"] == pytest.approx(0.6, abs=0.02)
    assert figures["tap_skew_steps"] == pytest.approx(-0.5, abs=0.05)


def test_wake_search_whose_code_ignores_cmp_fails(tmp_path):
    write_wake(tmp_path / "wake.dat", follow_cmp=False)
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_search_of_the_wrong_length_fails(tmp_path):
    write_wake(tmp_path / "wake.dat", extra_cycles=1)
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_without_search_record_fails(tmp_path):
    write_wake(tmp_path / "wake.dat")
    os.remove(tmp_path / "wake_search.dat")
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def test_garbled_search_record_fails(tmp_path):
    write_wake(tmp_path / "wake.dat")
    (tmp_path / "wake_search.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["wake", "--dir", str(tmp_path)]) == 1


def decisions_with(margins, codes=(16, 24, 20, 22, 21), skews=(2.6, -1.4, 0.6, -0.4, 0.1)):
    return [{"code": code, "margin_mv": margin, "high": int(margin > 0), "skew_deg": skew,
             "final_code": 21} for code, margin, skew in zip(codes, margins, skews)]


def test_smallest_margin_in_both_orders():
    forward = vm.search_figures(decisions_with([10.6, -5.4, 2.6, -0.3, 0.6]), 0.2)
    backward = vm.search_figures(decisions_with([0.6, -0.3, 2.6, -5.4, 10.6]), 0.2)
    assert forward["decision_margin_min_mv"] == pytest.approx(0.3)
    assert backward["decision_margin_min_mv"] == pytest.approx(0.3)


def test_threshold_bracket_in_both_orders():
    margins = [10.6, -5.4, 2.6, -0.3, 0.6]
    for order in (margins, margins[::-1]):
        figures = vm.search_figures(decisions_with(order), 0.2)
        assert figures["decision_low_max_mv"] == pytest.approx(-0.3)
        assert figures["decision_high_min_mv"] == pytest.approx(0.6)


def test_threshold_bracket_of_a_one_sided_search():
    figures = vm.search_figures(decisions_with([9.0, 5.0, 3.0, 2.0, 1.0], codes=(16, 24, 28, 30, 31)), 0.2)
    assert figures["decision_high_min_mv"] == pytest.approx(1.0)
    assert "decision_low_max_mv" not in figures
    assert "detector_null_code" not in figures


def test_null_between_the_nearest_trials_of_opposite_sign():
    figures = vm.search_figures(decisions_with([10.6, -5.4, 2.6, -1.4, 0.6]), 0.2)
    assert figures["detector_null_code"] == pytest.approx(21.3)
    assert figures["final_from_null_codes"] == pytest.approx(-0.3)


def test_null_of_a_search_that_ends_two_codes_off():
    # an offset of 1.5 mV clears the last bit although the differential on code 21 is positive
    decisions = decisions_with([10.6, -5.4, 2.6, -1.4, 0.6])
    decisions[4]["high"] = 0
    for decision in decisions:
        decision["final_code"] = 20
    figures = vm.search_figures(decisions, 0.2)
    assert figures["detector_null_code"] == pytest.approx(21.3)
    assert figures["final_from_null_codes"] == pytest.approx(-1.3)
    assert figures["decision_low_max_mv"] == pytest.approx(0.6)
    assert figures["decision_high_min_mv"] == pytest.approx(2.6)


def test_skew_in_steps_takes_the_last_trial_step():
    figures = vm.search_figures(decisions_with([10.6, -5.4, 2.6, -1.4, 0.6]), 0.25)
    assert figures["trim_step_deg"] == pytest.approx(0.5)
    assert figures["tap_skew_steps"] == pytest.approx(0.5)


def test_last_trials_apart_by_more_than_a_step_fail():
    with pytest.raises(vm.MeasureError):
        vm.search_figures(decisions_with([1, -1, 1, -1, 1], codes=(16, 24, 20, 22, 20)), 0.2)


def test_search_needs_five_decisions():
    with pytest.raises(vm.MeasureError):
        vm.search_figures(decisions_with([1, -1, 1, -1]), 0.2)


# signal-level table of the openloop bench

SYMBOL_BITS = {0: (0, 0), 90: (0, 1), 180: (1, 1), 270: (1, 0)}
BASE_LEVELS = {
    "bp": (0.202, 0.200, 0.205, 0.203), "bn": (0.188, 0.188, 0.188, 0.188),
    "out_a": (0.064, 0.065, 0.066, 0.065), "out_b": (0.066, 0.066, 0.066, 0.066),
    "out_c": (0.065, 0.065, 0.065, 0.065), "out_d": (0.065, 0.0655, 0.065, 0.065),
    "gate_a": (0.050, 0.052, 0.054, 0.056), "gate_b": (0.053, 0.053, 0.053, 0.053),
    "gate_c": (0.053, 0.053, 0.053, 0.053), "gate_d": (0.053, 0.053, 0.053, 0.053),
    "t0": (0.120, 0.160, 0.160, 0.160), "t90": (0.155, 0.116, 0.155, 0.155),
    "t180": (0.163, 0.163, 0.121, 0.163), "t270": (0.153, 0.153, 0.153, 0.118),
    "follower_gate": (0.084, 0.082, 0.085, 0.083), "rf_out": (0.033, 0.032, 0.033, 0.0325),
}


def write_openloop(folder, levels=BASE_LEVELS, second=None, symbol_s=45e-9):
    """Openloop records in which each node carries its level over the last 19 ns of each symbol.

    Before that every node is half as large again, so a longer window reads high. second gives
    the second harmonic of a node as a fraction of its fundamental, one value a symbol.
    """
    second = second or {"bp": (0.05, 0.07, 0.06, 0.05), "bn": (0.12, 0.12, 0.12, 0.12)}
    time = uneven_time(4 * symbol_s)
    index = np.minimum((time / symbol_s).astype(int), 3)
    settled = time > (index + 1) * symbol_s - 19.2e-9
    symbols = np.array([0, 90, 180, 270])[index]
    phases = {"bp": 0.0, "bn": 180.0, "t0": 0.0, "t90": 90.0, "t180": 180.0, "t270": 270.0}

    def node(name):
        amplitude = np.array(levels[name])[index] * np.where(settled, 1.0, 1.5)
        phase = symbols if name in ("rf_out", "follower_gate") else phases.get(name, 45.0)
        value = carrier(time, amplitude, phase)
        if name in second:
            value += np.array(second[name])[index] * amplitude * np.cos(4 * math.pi * FC * time + 0.5)
        return value

    i_data = np.array([SYMBOL_BITS[s][0] for s in (0, 90, 180, 270)])[index] * VDD
    q_data = np.array([SYMBOL_BITS[s][1] for s in (0, 90, 180, 270)])[index] * VDD
    columns = [node("rf_out"), np.full_like(time, VDD), np.full_like(time, VDD), np.zeros_like(time),
               i_data, q_data, np.full_like(time, VDD), np.full_like(time, FC / 1e9)] + \
        [node(name) for name in ("t0", "t90", "t180", "t270", "bp", "bn")]
    np.savetxt(folder / "openloop.dat", np.column_stack([x for column in columns for x in (time, column)]))
    columns = [node(name) for name in vm.LEVEL_COLUMNS]
    np.savetxt(folder / "openloop_levels.dat", np.column_stack([x for column in columns for x in (time, column)]))


def test_harmonic_amplitude_reads_second_and_third():
    time = uneven_time(20e-9)
    value = 0.3 + 0.2 * np.cos(2 * math.pi * FC * time) + 0.02 * np.cos(4 * math.pi * FC * time + 1.0) \
        + 0.01 * np.cos(6 * math.pi * FC * time)
    assert vm.harmonic_amplitude(time, value, FC, 1e-9, 19e-9, 1) == pytest.approx(0.2, rel=5e-3)
    assert vm.harmonic_amplitude(time, value, FC, 1e-9, 19e-9, 2) == pytest.approx(0.02, rel=2e-2)
    assert vm.harmonic_amplitude(time, value, FC, 1e-9, 19e-9, 3) == pytest.approx(0.01, rel=5e-2)


def test_harmonic_beyond_the_grid_fails():
    time = uneven_time(5e-9)
    with pytest.raises(vm.MeasureError):
        vm.harmonic_amplitude(time, np.zeros_like(time), FC, 1e-9, 4e-9, 16)


def test_level_table_reads_every_node(tmp_path):
    write_openloop(tmp_path)
    figures = vm.bench_figures("openloop", str(tmp_path))
    assert figures["lvl_bp_mv"] == pytest.approx(200.0, rel=5e-3)
    assert figures["lvl_bn_mv"] == pytest.approx(188.0, rel=5e-3)
    assert figures["lvl_bp_h2_pct"] == pytest.approx(7.0, abs=0.2)
    assert figures["lvl_bn_h2_pct"] == pytest.approx(12.0, abs=0.3)
    expected = {"out": (64.0, 66.0), "gate": (50.0, 56.0), "idle": (153.0, 163.0),
                "selected": (116.0, 121.0), "follower": (82.0, 85.0), "rf_out": (32.0, 33.0)}
    for label, (smallest, largest) in expected.items():
        assert figures[f"lvl_{label}_min_mv"] == pytest.approx(smallest, rel=5e-3)
        assert figures[f"lvl_{label}_max_mv"] == pytest.approx(largest, rel=5e-3)
    # gate_a's 50 mV against the mean of 202 and 188 mV, in the first symbol
    assert figures["lvl_step_gate_db"] == pytest.approx(20 * math.log10(50 / 195), abs=0.02)
    # t180 selected at 121 mV against its own 163 mV idle
    assert figures["lvl_step_selected_db"] == pytest.approx(-2.59, abs=0.03)
    # the first symbol's 84 against 120 mV, and the third symbol's 33 against 85 mV
    assert figures["lvl_step_follower_db"] == pytest.approx(20 * math.log10(84 / 120), abs=0.02)
    assert figures["lvl_step_rf_out_db"] == pytest.approx(20 * math.log10(33 / 85), abs=0.02)
    assert {"pout_dbm", "phase_error_deg", "tap_amp_min_mv", "balun_ratio_db"} <= set(figures)


def test_level_table_picks_the_worst_in_both_orders(tmp_path):
    reversed_levels = {name: values[::-1] for name, values in BASE_LEVELS.items()}
    # each tap stays selected in its own symbol
    for name in ("t0", "t90", "t180", "t270"):
        reversed_levels[name] = BASE_LEVELS[name]
    write_openloop(tmp_path, levels=reversed_levels,
                   second={"bp": (0.05, 0.06, 0.07, 0.05), "bn": (0.12, 0.12, 0.12, 0.12)})
    figures = vm.bench_figures("openloop", str(tmp_path))
    assert figures["lvl_bp_mv"] == pytest.approx(200.0, rel=5e-3)
    assert figures["lvl_bp_h2_pct"] == pytest.approx(7.0, abs=0.2)
    assert figures["lvl_gate_min_mv"] == pytest.approx(50.0, rel=5e-3)
    assert figures["lvl_gate_max_mv"] == pytest.approx(56.0, rel=5e-3)
    assert figures["lvl_follower_min_mv"] == pytest.approx(82.0, rel=5e-3)
    assert figures["lvl_step_rf_out_db"] == pytest.approx(20 * math.log10(33 / 85), abs=0.02)
    assert figures["lvl_step_gate_db"] == pytest.approx(20 * math.log10(50 / 195), abs=0.02)


def test_selected_step_takes_the_worst_tap_in_both_orders(tmp_path):
    levels = dict(BASE_LEVELS)
    levels["t270"] = (0.153, 0.153, 0.153, 0.100)
    write_openloop(tmp_path, levels=levels)
    assert vm.bench_figures("openloop", str(tmp_path))["lvl_step_selected_db"] == \
        pytest.approx(20 * math.log10(100 / 153), abs=0.05)
    levels["t270"] = BASE_LEVELS["t270"]
    levels["t0"] = (0.100, 0.160, 0.160, 0.160)
    write_openloop(tmp_path, levels=levels)
    assert vm.bench_figures("openloop", str(tmp_path))["lvl_step_selected_db"] == \
        pytest.approx(20 * math.log10(100 / 160), abs=0.05)


def test_level_table_without_levels_record_fails(tmp_path):
    write_openloop(tmp_path)
    (tmp_path / "openloop_levels.dat").unlink()
    assert vm.main(["openloop", "--dir", str(tmp_path)]) == 1


def test_garbled_levels_record_fails(tmp_path):
    write_openloop(tmp_path)
    (tmp_path / "openloop_levels.dat").write_text("0 1 2\nnot numbers here\n")
    assert vm.main(["openloop", "--dir", str(tmp_path)]) == 1


def test_level_table_with_short_symbols_fails(tmp_path):
    write_openloop(tmp_path, symbol_s=18e-9)
    assert vm.main(["openloop", "--dir", str(tmp_path)]) == 1


def test_level_node_without_carrier_fails(tmp_path):
    levels = dict(BASE_LEVELS)
    levels["follower_gate"] = (0.084, 0.0, 0.085, 0.083)
    write_openloop(tmp_path, levels=levels)
    assert vm.main(["openloop", "--dir", str(tmp_path)]) == 1
