import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import vq_model as vqm  # noqa: E402

CODES = np.arange(32)


def open_network():
    # no wiring and no coupling capacitor, so the outputs carry no load
    network = vqm.Network()
    network.wire = np.zeros(4)
    network.coupling = np.zeros(4)
    return network


def quiet_shunt():
    return vqm.Shunt(beta=np.zeros(4), turn_on_v=np.full(4, 1.0), smoothing_v=0.05)


def pole_hz(network):
    return 1 / (2 * math.pi * network.r1[0] * network.c1[0])


class LinearModel(vqm.Model):
    """Skew falling by one degree a code through zero at `null_code`."""

    def __init__(self, null_code, **kwargs):
        super().__init__(**kwargs)
        self.null_code = null_code

    def skew_deg(self, code, fc_hz=None):
        return self.null_code - np.asarray(code, dtype=float)


def synthetic_sweep(beta=2.2e-3, turn_on=1.05, offset=1.7, qi_gain=-0.25, gain=2.5e-3, null=0.3):
    dac = vqm.Dac(v0=1.18, step_v=0.0123)
    smoothing = 2 * vqm.SUBTHRESHOLD_SLOPE * vqm.BOLTZMANN_OVER_Q * (27.0 + 273.15)
    truth = vqm.Model(shunt=vqm.Shunt(np.full(4, beta), np.full(4, turn_on), smoothing), dac=dac,
                      skew_offset_deg=offset, qi_gain_db=qi_gain)
    vtrim_i, vtrim_q = dac.taps(CODES)
    detector_skew = [-4.0, 5.0]
    detector_out = [gain * (s - null) for s in detector_skew]
    return truth, vtrim_i, vtrim_q, detector_skew, detector_out


# network

def test_symmetric_open_network_at_its_pole_is_in_quadrature():
    network = open_network()
    model = vqm.Model(network=network, shunt=quiet_shunt(), fc_hz=pole_hz(network))
    taps = model.taps(16)
    assert model.skew_deg(16) == pytest.approx(0.0, abs=1e-9)
    assert model.phase_error_deg(16) == pytest.approx(0.0, abs=1e-9)
    assert model.amplitude_imbalance_db(16) == pytest.approx(0.0, abs=1e-9)
    # taps in the order of their names, t90 leading t0
    phases = np.degrees(np.angle(taps / taps[0]))
    assert phases[1] == pytest.approx(90.0, abs=1e-9)


def test_first_stage_pole_nulls_the_unwanted_sequence_whatever_the_load():
    # with no unwanted sequence at the mid nodes the second stage and its loads are not excited by it
    network = open_network()
    loaded = vqm.Model(shunt=quiet_shunt(), fc_hz=pole_hz(network))
    assert loaded.skew_deg(16) == pytest.approx(0.0, abs=1e-9)
    assert loaded.amplitude_imbalance_db(16) == pytest.approx(0.0, abs=1e-9)


def test_open_network_is_in_quadrature_at_either_pole_and_not_between():
    network = open_network()
    second_pole = 1 / (2 * math.pi * network.r2[0] * network.c2[0])
    at_second = vqm.Model(network=network, shunt=quiet_shunt(), fc_hz=second_pole)
    above = vqm.Model(network=network, shunt=quiet_shunt(), fc_hz=1.3 * pole_hz(network))
    below = vqm.Model(network=network, shunt=quiet_shunt(), fc_hz=0.7 * second_pole)
    assert at_second.skew_deg(16) == pytest.approx(0.0, abs=1e-9)
    assert abs(above.skew_deg(16)) > 0.5
    assert abs(below.skew_deg(16)) > 0.5


def test_first_stage_conductance_imbalance_gives_the_all_pass_skew():
    # a transparent second stage leaves the first unloaded: out_a = (G_a - jwC)/(G_a + jwC)
    # against out_b = 1, so the t0-to-t90 spacing is 2 atan(wC/G_a)
    network = open_network()
    network.r2 = np.full(4, 1e-3)
    network.c2 = np.zeros(4)
    fc = pole_hz(network)
    conductance = 1 / network.r1[0]
    extra = 0.2 * conductance
    network.r1 = network.r1.copy()
    network.r1[0] = 1 / (conductance + extra)
    model = vqm.Model(network=network, shunt=quiet_shunt(), fc_hz=fc)
    omega_c = 2 * math.pi * fc * network.c1[0]
    expected = math.degrees(math.atan(omega_c / (conductance + extra)) + math.atan(omega_c / conductance)) - 90
    assert expected < -5.0
    assert model.skew_deg(16) == pytest.approx(expected, abs=1e-6)


def solve_netlist(elements, sources, nodes, omega):
    """Independent nodal solve: elements are (node, node, admittance), None is ground."""
    index = {name: k for k, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    current = np.zeros(len(nodes), dtype=complex)
    for first, second, admittance in elements:
        for here, there in ((first, second), (second, first)):
            if here in index:
                matrix[index[here], index[here]] += admittance
                if there in index:
                    matrix[index[here], index[there]] -= admittance
                elif there in sources:
                    current[index[here]] += admittance * sources[there]
    return dict(zip(nodes, np.linalg.solve(matrix, current)))


def test_shunt_imbalance_matches_an_independent_nodal_solve():
    network = vqm.Network()
    fc = 2.44e9
    omega = 2 * math.pi * fc
    shunt_g = np.array([0.9e-3, 0.3e-3, 0.9e-3, 0.3e-3])
    elements = []
    inputs = ["bp", "bp", "bn", "bn"]
    loads = network.loads(omega)
    for k, name in enumerate("abcd"):
        following = "abcd"[(k + 1) % 4]
        elements += [(inputs[k], f"mid_{name}", 1 / network.r1[k]),
                     (inputs[k], f"mid_{following}", 1j * omega * network.c1[k]),
                     (f"mid_{name}", f"out_{name}", 1 / network.r2[k]),
                     (f"out_{name}", f"mid_{name}", shunt_g[k]),
                     (f"mid_{name}", f"out_{following}", 1j * omega * network.c2[k]),
                     (f"out_{name}", None, loads[k])]
    nodes = [f"{kind}_{name}" for kind in ("mid", "out") for name in "abcd"]
    voltages = solve_netlist(elements, {"bp": 1.0, "bn": -1.0}, nodes, omega)
    expected_taps = -np.array([voltages[f"out_{name}"] for name in "abcd"])
    taps = network.taps(shunt_g, fc)
    assert np.allclose(taps, expected_taps, rtol=1e-9, atol=1e-12)
    assert vqm.iq_skew_deg(taps) == pytest.approx(vqm.iq_skew_deg(expected_taps), abs=1e-9)


def test_more_i_conductance_lowers_the_skew():
    network = vqm.Network()
    even = network.taps(np.full(4, 0.6e-3), 2.44e9)
    more_i = network.taps(np.array([0.8e-3, 0.6e-3, 0.8e-3, 0.6e-3]), 2.44e9)
    more_q = network.taps(np.array([0.6e-3, 0.8e-3, 0.6e-3, 0.8e-3]), 2.44e9)
    assert vqm.iq_skew_deg(more_i) < vqm.iq_skew_deg(even) - 0.5
    assert vqm.iq_skew_deg(more_q) > vqm.iq_skew_deg(even) + 0.5


def test_shunt_conductance_is_linear_above_turn_on_and_small_below():
    shunt = vqm.Shunt(beta=np.full(4, 2e-3), turn_on_v=np.full(4, 1.0), smoothing_v=0.02)
    assert shunt.conductance(1.3)[0] == pytest.approx(2e-3 * 0.3, rel=1e-3)
    assert shunt.conductance(1.5)[0] == pytest.approx(2e-3 * 0.5, rel=1e-3)
    assert shunt.conductance(0.8)[0] < 1e-8


def test_dac_taps_follow_the_code_both_ways():
    dac = vqm.Dac(v0=1.2, step_v=0.01)
    vtrim_i, vtrim_q = dac.taps(np.array([0, 5, 31]))
    assert np.allclose(vtrim_i, [1.2, 1.25, 1.51])
    assert np.allclose(vtrim_q, [1.52, 1.47, 1.21])
    with pytest.raises(vqm.ModelError):
        dac.taps(32)


def test_skew_offset_and_gain_ratio_act_on_the_q_taps():
    plain = vqm.Model()
    turned = vqm.Model(skew_offset_deg=2.0, qi_gain_db=-0.5)
    assert turned.skew_deg(10) - plain.skew_deg(10) == pytest.approx(2.0, abs=1e-9)
    assert turned.qi_ratio_db(10) - plain.qi_ratio_db(10) == pytest.approx(-0.5, abs=1e-9)


# search

@pytest.mark.parametrize("null_code, final", [(5.3, 5), (5.7, 5), (12.5, 12), (16.2, 16), (21.4, 21), (29.9, 29)])
def test_search_ends_on_the_last_code_below_the_null(null_code, final):
    # a sign search keeps the last code whose skew is still positive, so it lands within one step
    code, trials = LinearModel(null_code).search()
    assert code == final
    assert len(trials) == 5
    assert trials[0].code == 16


def test_search_trials_follow_the_logic():
    code, trials = LinearModel(21.4).search()
    assert [t.code for t in trials] == [16, 24, 20, 22, 21]
    assert [t.decision for t in trials] == [1, 0, 1, 0, 1]
    assert code == 21


def test_detector_threshold_moves_the_end_point():
    # a threshold of 2 mV at 2 mV/deg stops the search where the skew is 1 degree
    model = LinearModel(20.5, detector_gain_v_per_deg=2e-3, comparator_threshold_v=2e-3)
    code, _ = model.search()
    assert code == 19


@pytest.mark.parametrize("null_code, runaway", [(12.4, 31), (20.6, 0)])
def test_detector_of_the_wrong_sign_runs_away(null_code, runaway):
    code, _ = LinearModel(null_code, detector_gain_v_per_deg=-2e-3).search()
    assert code == runaway


def test_noisy_search_repeats_with_its_seed_and_spreads_across_seeds():
    model = LinearModel(16.0, detector_gain_v_per_deg=2e-3, comparator_noise_v=4e-3)
    first = [model.search(np.random.default_rng(seed))[0] for seed in range(40)]
    again = [model.search(np.random.default_rng(seed))[0] for seed in range(40)]
    assert first == again
    assert len(set(first)) > 2
    assert model.search()[0] == 15


def test_calibrated_skew_is_the_skew_at_the_final_code():
    model = LinearModel(21.4)
    assert model.calibrated_skew_deg() == pytest.approx(0.4)


# fit

def test_fit_recovers_a_synthetic_sweep():
    truth, vtrim_i, vtrim_q, detector_skew, detector_out = synthetic_sweep()
    skew = truth.skew_deg(CODES)
    ratio = truth.qi_ratio_db(CODES)
    model = vqm.fit_model(CODES, skew, vtrim_i, vtrim_q, 2.44e9, detector_skew, detector_out,
                          comparator_noise_v=0.4e-3, comparator_threshold_v=1e-3, qi_ratio_db=ratio)
    assert model.shunt.beta[0] == pytest.approx(2.2e-3, rel=1e-3)
    assert model.shunt.turn_on_v[0] == pytest.approx(1.05, abs=1e-3)
    assert model.skew_offset_deg == pytest.approx(1.7, abs=1e-3)
    assert model.qi_gain_db == pytest.approx(-0.25, abs=1e-6)
    assert model.detector_gain_v_per_deg == pytest.approx(2.5e-3)
    assert model.detector_null_deg == pytest.approx(0.3)
    assert model.comparator_noise_v == 0.4e-3
    assert model.comparator_threshold_v == 1e-3
    assert model.fit_residual_deg < 1e-3
    assert np.allclose(model.skew_deg(CODES), skew, atol=1e-3)


def test_fit_residual_reports_a_sweep_the_model_cannot_follow():
    truth, vtrim_i, vtrim_q, detector_skew, detector_out = synthetic_sweep()
    skew = truth.skew_deg(CODES) + 0.5 * (-1.0) ** CODES
    model = vqm.fit_model(CODES, skew, vtrim_i, vtrim_q, 2.44e9, detector_skew, detector_out)
    assert model.fit_residual_deg == pytest.approx(0.5, abs=0.05)


def test_model_survives_json():
    truth, vtrim_i, vtrim_q, detector_skew, detector_out = synthetic_sweep()
    model = vqm.fit_model(CODES, truth.skew_deg(CODES), vtrim_i, vtrim_q, 2.44e9, detector_skew, detector_out)
    copy = vqm.Model.from_dict(json.loads(json.dumps(model.to_dict())))
    assert np.allclose(copy.skew_deg(CODES), model.skew_deg(CODES), atol=1e-12)
    assert copy.fit_residual_deg == model.fit_residual_deg
    assert copy.search()[0] == model.search()[0]


def test_detector_line_through_both_points():
    gain, null = vqm.fit_detector([-3.0, 5.0], [-9e-3, 7e-3])
    assert gain == pytest.approx(2e-3)
    assert null == pytest.approx(1.5)
    gain, null = vqm.fit_detector([5.0, -3.0], [7e-3, -9e-3])
    assert null == pytest.approx(1.5)


def test_kit_scales_of_the_corners():
    resistance, capacitance = vqm.kit_scales("high", "high", 27.0)
    assert resistance == pytest.approx(370 / 325)
    assert capacitance == pytest.approx(1.115)
    hot, _ = vqm.kit_scales("typical", "typical", 105.0)
    cold, _ = vqm.kit_scales("typical", "typical", -40.0)
    assert cold < 1 < hot
    assert vqm.corner_scales("ff_cold")[0] < 0.86


# garbled inputs

def fit_arguments():
    truth, vtrim_i, vtrim_q, detector_skew, detector_out = synthetic_sweep()
    return dict(codes=CODES, skew_deg=truth.skew_deg(CODES), vtrim_i=vtrim_i, vtrim_q=vtrim_q, fc_hz=2.44e9,
                detector_skew_deg=detector_skew, detector_output_v=detector_out)


@pytest.mark.parametrize("name, value", [
    ("skew_deg", np.zeros(31)),
    ("vtrim_i", np.zeros(33)),
    ("codes", np.arange(1, 33)),
    ("codes", np.concatenate([np.arange(31), [30]])),
    ("skew_deg", np.where(CODES == 7, np.nan, CODES * -0.7)),
    ("vtrim_q", np.full(32, np.inf)),
    ("vtrim_i", np.full(32, 1.3)),
    ("vtrim_q", 1.18 + 0.0123 * CODES),
    ("skew_deg", np.full(32, 2.0)),
    ("fc_hz", float("nan")),
    ("fc_hz", 0.0),
    ("detector_skew_deg", [1.0]),
    ("detector_skew_deg", [1.0, 1.0]),
    ("detector_output_v", [0.0, float("nan")]),
    ("detector_output_v", [1e-3, 1e-3]),
])
def test_fit_refuses_garbled_inputs(name, value):
    arguments = fit_arguments()
    if name == "detector_output_v" and len(value) == 2 and value[0] == value[1]:
        arguments["detector_skew_deg"] = [-2.0, 3.0]
    arguments[name] = value
    with pytest.raises(vqm.ModelError):
        vqm.fit_model(**arguments)


def test_vtrim_that_does_not_move_with_the_code_fails():
    arguments = fit_arguments()
    arguments["vtrim_i"] = np.full(32, 1.3) + 1e-6 * CODES
    arguments["vtrim_q"] = np.full(32, 1.3) - 1e-6 * CODES
    with pytest.raises(vqm.ModelError, match="does not move"):
        vqm.fit_model(**arguments)


@pytest.mark.parametrize("path, value", [
    (("network",), None),
    (("fc_hz",), "fast"),
    (("fc_hz",), -1.0),
    (("dac", "deviation_i"), [0.0] * 31),
    (("shunt", "beta"), [1e-3, 1e-3, float("nan"), 1e-3]),
    (("detector_gain_v_per_deg",), 0.0),
    (("comparator_noise_v",), -1e-3),
])
def test_stored_model_with_a_bad_field_fails(path, value):
    data = vqm.Model().to_dict()
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    with pytest.raises(vqm.ModelError):
        vqm.Model.from_dict(data)


def test_code_out_of_range_fails():
    with pytest.raises(vqm.ModelError):
        vqm.Model().skew_deg(32)
    with pytest.raises(vqm.ModelError):
        vqm.Model().skew_deg(-1)
