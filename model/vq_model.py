"""Behavioural model of the quadrature calibration of vq_polyphase.

The polyphase is solved as the nodal equations of its two RC stages at the
carrier, driven differentially on both input pairs, with the four trim shunts,
a load on every output and the inverting amplifier pairs behind them. The
string DAC, the detector, the comparator and the 5-bit search of vq_cal close
the loop around it.

ngspice has no periodic noise analysis, so the comparator's input noise used
here is an estimate from a .noise run of the comparator and its low-pass, not
a simulated figure of the clocked circuit.
"""

import copy
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

CODES = 32
MID_SCALE = 16
BITS = 5
BRANCHES = ("a", "b", "c", "d")
TAPS = ("t0", "t90", "t180", "t270")
BAND_HZ = (2.40e9, 2.48e9)
BOLTZMANN_OVER_Q = 8.617333e-5
SUBTHRESHOLD_SLOPE = 1.4


class ModelError(ValueError):
    pass


def _finite_vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ModelError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and len(array) != length:
        raise ModelError(f"{name} has {len(array)} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None


def _positive(name, value):
    value = _number(name, value)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(name, value):
    value = _number(name, value)
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, got {value}")
    return value


def wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def iq_skew_deg(phasors):
    """Mean of the 0-to-90 and 180-to-270 spacings less 90 degrees, as in the measurement."""
    phases = np.degrees(np.angle(phasors))
    return 0.5 * (wrap_deg(phases[1] - phases[0]) + wrap_deg(phases[3] - phases[2])) - 90.0


def qi_ratio_db(phasors):
    """Q taps (t90, t270) over I taps (t0, t180), in dB."""
    amplitudes = np.abs(phasors)
    if np.min(amplitudes) <= 0:
        raise ModelError("a tap has no amplitude")
    return float(20 * math.log10((amplitudes[1] + amplitudes[3]) / (amplitudes[0] + amplitudes[2])))


def phase_error_deg(phasors):
    """Largest deviation of the adjacent-tap spacing from 90 degrees."""
    phases = np.degrees(np.angle(phasors))
    spacings = wrap_deg(np.roll(phases, -1) - phases) - 90.0
    return float(np.max(np.abs(spacings)))


def amplitude_imbalance_db(phasors):
    amplitudes = np.abs(phasors)
    if np.min(amplitudes) <= 0:
        raise ModelError("a tap has no amplitude")
    return float(20 * math.log10(np.max(amplitudes) / np.min(amplitudes)))


def kit_scales(resistor_corner="typical", capacitor_corner="typical", temp_c=27.0):
    """Resistance and capacitance of the corner against the typical values at 27 C.

    res_high_po's body sheet is 325 ohm with +45 and -48 at its high and low corners and
    a first-order temperature coefficient of 0.514e-3 per degree (second order 1.22e-6)
    about 30 C. The head resistance, about a tenth of each polyphase resistor, moves
    with the body here. cap_mim_m3_1 is 2 fF/um2 with +11.5 % and -11 %.
    """
    sheet = {"typical": 325.0, "high": 370.0, "low": 277.0}
    area = {"typical": 1.0, "high": 1.115, "low": 0.89}
    if resistor_corner not in sheet or capacitor_corner not in area:
        raise ModelError(f"unknown kit corner {resistor_corner!r} or {capacitor_corner!r}")

    def temperature_factor(temp):
        delta = temp - 30.0
        return 1 + 0.514e-3 * delta + 1.22e-6 * delta ** 2

    resistance = sheet[resistor_corner] / sheet["typical"] * temperature_factor(temp_c) / temperature_factor(27.0)
    return resistance, area[capacitor_corner]


# corners of the models configuration: resistor and capacitor corner, temperature
CORNERS = {
    "tt": ("typical", "typical", 27.0),
    "ss_hot": ("high", "high", 105.0),
    "ss_cold": ("high", "high", -40.0),
    "ff_cold": ("low", "low", -40.0),
}


def corner_scales(corner):
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}")
    return kit_scales(*CORNERS[corner])


@dataclass
class Network:
    """Element values of the two stages, one entry per branch a, b, c, d."""

    r1: np.ndarray = field(default_factory=lambda: np.full(4, 805.0))
    c1: np.ndarray = field(default_factory=lambda: np.full(4, 88e-15))
    r2: np.ndarray = field(default_factory=lambda: np.full(4, 1157.0))
    c2: np.ndarray = field(default_factory=lambda: np.full(4, 67e-15))
    coupling: np.ndarray = field(default_factory=lambda: np.full(4, 0.43e-12))
    gate: np.ndarray = field(default_factory=lambda: np.full(4, 65e-15))
    gate_bias_r: float = 60e3
    wire: np.ndarray = field(default_factory=lambda: np.full(4, 24e-15))
    mid: np.ndarray = field(default_factory=lambda: np.zeros(4))
    gain: np.ndarray = field(default_factory=lambda: np.ones(4))

    def scaled(self, resistance=1.0, capacitance=1.0):
        network = copy.deepcopy(self)
        network.r1 = network.r1 * resistance
        network.r2 = network.r2 * resistance
        network.gate_bias_r *= resistance
        for name in ("c1", "c2", "coupling"):
            setattr(network, name, getattr(network, name) * capacitance)
        return network

    def loads(self, omega):
        """Admittance of each output to AC ground: wiring, and the coupling capacitor into the gate."""
        gate = 1j * omega * self.gate + 1.0 / self.gate_bias_r
        coupling = 1j * omega * self.coupling
        return 1j * omega * self.wire + coupling * gate / (coupling + gate)

    def outputs(self, shunt_g, fc_hz):
        """Phasors at out_a..out_d for bp = +1 and bn = -1.

        Nodes 0-3 are mid_a..mid_d and 4-7 out_a..out_d. R1 and C1 of branch x come from
        its input (bp for a and b, bn for c and d), R1 into mid_x and C1 into the next
        branch's mid. R2, with the shunt across it, joins mid_x to out_x, and C2 joins
        mid_x to the next branch's out.
        """
        omega = 2 * math.pi * fc_hz
        drive = np.array([1.0, 1.0, -1.0, -1.0], dtype=complex)
        matrix = np.zeros((8, 8), dtype=complex)
        current = np.zeros(8, dtype=complex)

        def to_source(node, admittance, source):
            matrix[node, node] += admittance
            current[node] += admittance * source

        def between(first, second, admittance):
            matrix[first, first] += admittance
            matrix[second, second] += admittance
            matrix[first, second] -= admittance
            matrix[second, first] -= admittance

        loads = self.loads(omega)
        for branch in range(4):
            following = (branch + 1) % 4
            to_source(branch, 1.0 / self.r1[branch], drive[branch])
            to_source(following, 1j * omega * self.c1[branch], drive[branch])
            between(branch, 4 + branch, 1.0 / self.r2[branch] + shunt_g[branch])
            between(branch, 4 + following, 1j * omega * self.c2[branch])
            matrix[4 + branch, 4 + branch] += loads[branch]
            matrix[branch, branch] += 1j * omega * self.mid[branch]
        return np.linalg.solve(matrix, current)[4:]

    def taps(self, shunt_g, fc_hz):
        """Tap phasors t0, t90, t180, t270: each amplifier inverts its branch's output."""
        return -self.gain * self.outputs(shunt_g, fc_hz)

    def to_dict(self):
        return {name: (float(value) if np.isscalar(value) else [float(item) for item in value])
                for name, value in self.__dict__.items()}

    @classmethod
    def from_dict(cls, data):
        network = cls()
        for name in network.__dict__:
            if name not in data:
                raise ModelError(f"network lacks {name}")
            if name == "gate_bias_r":
                setattr(network, name, _positive(name, data[name]))
            else:
                setattr(network, name, _finite_vector(name, data[name], 4))
        return network


@dataclass
class Shunt:
    """Triode conductance of the four trim shunts, g = beta (Vg - Von), smoothed near Von.

    Von is the gate voltage at which a shunt starts to conduct, its threshold above
    the mid node's DC level. Below it the conductance falls off as a softplus over
    the smoothing voltage, in place of the weak-inversion tail.
    """

    beta: np.ndarray = field(default_factory=lambda: np.full(4, 1.8e-3))
    turn_on_v: np.ndarray = field(default_factory=lambda: np.full(4, 1.1))
    smoothing_v: float = 0.07

    def conductance(self, gate_v):
        overdrive = (np.asarray(gate_v) - self.turn_on_v) / self.smoothing_v
        return self.beta * self.smoothing_v * np.logaddexp(0.0, overdrive)

    def to_dict(self):
        return {"beta": [float(v) for v in self.beta], "turn_on_v": [float(v) for v in self.turn_on_v],
                "smoothing_v": float(self.smoothing_v)}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(beta=_finite_vector("beta", data["beta"], 4),
                       turn_on_v=_finite_vector("turn_on_v", data["turn_on_v"], 4),
                       smoothing_v=_positive("smoothing_v", data["smoothing_v"]))
        except KeyError as error:
            raise ModelError(f"shunt lacks {error}") from None


@dataclass
class Dac:
    """String DAC: vtrim_i = V0 + k dV and vtrim_q = V0 + (32 - k) dV, plus each tree's own deviation.

    The deviations (the switch charge left on the string) are read from the trim sweep
    and scale with the string current, as dV does.
    """

    v0: float = 1.18
    step_v: float = 0.0123
    deviation_i: np.ndarray = field(default_factory=lambda: np.zeros(CODES))
    deviation_q: np.ndarray = field(default_factory=lambda: np.zeros(CODES))
    scale: float = 1.0

    def taps(self, code):
        code = np.asarray(code, dtype=int)
        if np.any((code < 0) | (code >= CODES)):
            raise ModelError(f"code outside 0 to {CODES - 1}")
        step = self.step_v * self.scale
        vtrim_i = self.v0 + code * step + self.scale * self.deviation_i[code]
        vtrim_q = self.v0 + (CODES - code) * step + self.scale * self.deviation_q[code]
        return vtrim_i, vtrim_q

    def to_dict(self):
        return {"v0": float(self.v0), "step_v": float(self.step_v), "scale": float(self.scale),
                "deviation_i": [float(v) for v in self.deviation_i],
                "deviation_q": [float(v) for v in self.deviation_q]}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(v0=_finite("v0", data["v0"]), step_v=_positive("step_v", data["step_v"]),
                       scale=_positive("scale", data["scale"]),
                       deviation_i=_finite_vector("deviation_i", data["deviation_i"], CODES),
                       deviation_q=_finite_vector("deviation_q", data["deviation_q"], CODES))
        except KeyError as error:
            raise ModelError(f"dac lacks {error}") from None

    @classmethod
    def fit(cls, codes, vtrim_i, vtrim_q):
        """V0 and dV by least squares over both trees, the rest kept as deviations."""
        rows = np.concatenate([np.column_stack([np.ones(CODES), codes]),
                               np.column_stack([np.ones(CODES), CODES - codes])])
        (v0, step), *_ = np.linalg.lstsq(rows, np.concatenate([vtrim_i, vtrim_q]), rcond=None)
        if step < 1e-4:
            raise ModelError(f"vtrim does not move with the code (dV = {step * 1e3:.3g} mV)")
        deviation_i = vtrim_i - (v0 + codes * step)
        deviation_q = vtrim_q - (v0 + (CODES - codes) * step)
        if np.max(np.abs(np.concatenate([deviation_i, deviation_q]))) > 4 * step:
            raise ModelError("vtrim departs from the string's law by more than four steps")
        order = np.argsort(codes)
        return cls(v0=float(v0), step_v=float(step), deviation_i=deviation_i[order], deviation_q=deviation_q[order])


@dataclass
class Trial:
    code: int
    skew_deg: float
    comparator_input_v: float
    decision: int


class Model:
    """Skew, phase error and amplitude of the taps against code and carrier, and the search around them."""

    def __init__(self, network=None, shunt=None, dac=None, fc_hz=2.44e9, skew_offset_deg=0.0,
                 detector_gain_v_per_deg=2e-3, detector_null_deg=0.0, comparator_threshold_v=0.0,
                 comparator_noise_v=0.0, fit_residual_deg=float("nan"), qi_gain_db=0.0,
                 amplitude_residual_db=float("nan")):
        self.network = network if network is not None else Network()
        self.shunt = shunt if shunt is not None else Shunt()
        self.dac = dac if dac is not None else Dac()
        self.fc_hz = _positive("fc_hz", fc_hz)
        self.skew_offset_deg = _finite("skew_offset_deg", skew_offset_deg)
        self.detector_gain_v_per_deg = _finite("detector_gain_v_per_deg", detector_gain_v_per_deg)
        if self.detector_gain_v_per_deg == 0:
            raise ModelError("the detector gain is zero")
        self.detector_null_deg = _finite("detector_null_deg", detector_null_deg)
        self.comparator_threshold_v = _finite("comparator_threshold_v", comparator_threshold_v)
        noise = _number("comparator_noise_v", comparator_noise_v)
        if not math.isfinite(noise) or noise < 0:
            raise ModelError(f"comparator noise must be at least zero, got {noise}")
        self.comparator_noise_v = noise
        self.fit_residual_deg = _number("fit_residual_deg", fit_residual_deg)
        self.qi_gain_db = _finite("qi_gain_db", qi_gain_db)
        self.amplitude_residual_db = _number("amplitude_residual_db", amplitude_residual_db)

    # taps

    def taps(self, code, fc_hz=None):
        """Tap phasors t0, t90, t180, t270 at one code.

        The chain's own skew turns t90 and t270, and its own gain ratio scales them.
        """
        fc = self.fc_hz if fc_hz is None else _positive("fc_hz", fc_hz)
        vtrim_i, vtrim_q = self.dac.taps(int(code))
        gates = np.array([vtrim_i, vtrim_q, vtrim_i, vtrim_q])
        phasors = self.network.taps(self.shunt.conductance(gates), fc)
        chain = 10 ** (self.qi_gain_db / 20) * np.exp(1j * math.radians(self.skew_offset_deg))
        return phasors * np.array([1, chain, 1, chain])

    def _over(self, figure, code, fc_hz):
        codes = np.asarray(code)
        values = np.array([figure(self.taps(item, fc_hz)) for item in codes.ravel()], dtype=float)
        return float(values[0]) if codes.ndim == 0 else values.reshape(codes.shape)

    def skew_deg(self, code, fc_hz=None):
        return self._over(iq_skew_deg, code, fc_hz)

    def phase_error_deg(self, code, fc_hz=None):
        return self._over(phase_error_deg, code, fc_hz)

    def amplitude_imbalance_db(self, code, fc_hz=None):
        return self._over(amplitude_imbalance_db, code, fc_hz)

    def qi_ratio_db(self, code, fc_hz=None):
        return self._over(qi_ratio_db, code, fc_hz)

    # detector, comparator and search

    def detector_output_v(self, skew_deg):
        return self.detector_gain_v_per_deg * (np.asarray(skew_deg, dtype=float) - self.detector_null_deg)

    def search(self, rng=None):
        """Final code and trials of the 5-bit search of vq_cal.

        The search starts at 10000. At each bit the comparator decides on the low-pass
        output at the trial code; a high decision keeps the trial bit, a low one clears
        it, and the next lower bit is set as the next trial. After bit 0 the code is final.
        Without a Generator the comparator is noiseless.
        """
        code = MID_SCALE
        trials = []
        for bit in range(BITS - 1, -1, -1):
            skew = self.skew_deg(code)
            level = float(self.detector_output_v(skew))
            if rng is not None and self.comparator_noise_v > 0:
                level += self.comparator_noise_v * rng.standard_normal()
            decision = int(level > self.comparator_threshold_v)
            trials.append(Trial(code, skew, level, decision))
            if not decision:
                code &= ~(1 << bit)
            if bit > 0:
                code |= 1 << (bit - 1)
        return code, trials

    def calibrated_skew_deg(self, rng=None):
        code, _ = self.search(rng)
        return self.skew_deg(code)

    def calibrated_phase_error_deg(self, rng=None):
        code, _ = self.search(rng)
        return self.phase_error_deg(code)

    def best_code(self):
        return int(np.argmin(np.abs(self.skew_deg(np.arange(CODES)))))

    # variation

    def varied(self, r1=None, c1=None, r2=None, c2=None, turn_on_shift_v=None, dac_scale=1.0,
               null_shift_deg=0.0, threshold_v=None, noise_v=None):
        """A copy with relative element errors per branch and shifted detector and comparator."""
        model = copy.deepcopy(self)
        for name, relative in (("r1", r1), ("c1", c1), ("r2", r2), ("c2", c2)):
            if relative is not None:
                setattr(model.network, name, getattr(model.network, name) * (1 + np.asarray(relative)))
        if turn_on_shift_v is not None:
            model.shunt.turn_on_v = model.shunt.turn_on_v + np.asarray(turn_on_shift_v)
        model.dac.scale = self.dac.scale * _positive("dac_scale", dac_scale)
        model.detector_null_deg += _finite("null_shift_deg", null_shift_deg)
        if threshold_v is not None:
            model.comparator_threshold_v = _finite("threshold_v", threshold_v)
        if noise_v is not None:
            model.comparator_noise_v = float(noise_v)
        return model

    # storage

    def to_dict(self):
        return {
            "fc_hz": self.fc_hz,
            "skew_offset_deg": self.skew_offset_deg,
            "detector_gain_v_per_deg": self.detector_gain_v_per_deg,
            "detector_null_deg": self.detector_null_deg,
            "comparator_threshold_v": self.comparator_threshold_v,
            "comparator_noise_v": self.comparator_noise_v,
            "fit_residual_deg": self.fit_residual_deg,
            "qi_gain_db": self.qi_gain_db,
            "amplitude_residual_db": self.amplitude_residual_db,
            "network": self.network.to_dict(),
            "shunt": self.shunt.to_dict(),
            "dac": self.dac.to_dict(),
        }

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("a model must be a mapping")
        try:
            return cls(network=Network.from_dict(data["network"]), shunt=Shunt.from_dict(data["shunt"]),
                       dac=Dac.from_dict(data["dac"]), fc_hz=data["fc_hz"],
                       skew_offset_deg=data["skew_offset_deg"],
                       detector_gain_v_per_deg=data["detector_gain_v_per_deg"],
                       detector_null_deg=data["detector_null_deg"],
                       comparator_threshold_v=data["comparator_threshold_v"],
                       comparator_noise_v=data["comparator_noise_v"],
                       fit_residual_deg=data["fit_residual_deg"], qi_gain_db=data["qi_gain_db"],
                       amplitude_residual_db=data["amplitude_residual_db"])
        except KeyError as error:
            raise ModelError(f"model lacks {error}") from None
        except TypeError as error:
            raise ModelError(f"model field has the wrong type ({error})") from None


FIT_PARAMETERS = ("beta", "turn_on_v", "skew_offset_deg", "qi_gain_db")


def fit_detector(skew_deg, output_v):
    """Gain (V/deg) and null (deg) of output = gain (skew - null), by a straight line."""
    skew = _finite_vector("detector skew", skew_deg)
    output = _finite_vector("detector output", output_v, len(skew))
    if len(skew) < 2:
        raise ModelError("the detector needs at least two points")
    if np.ptp(skew) < 0.1:
        raise ModelError("the detector points span less than 0.1 degree of skew")
    gain, intercept = np.polyfit(skew, output, 1)
    # under a microvolt across the points is no slope at all
    if abs(gain) * np.ptp(skew) < 1e-6:
        raise ModelError("the detector output does not move with the skew")
    return float(gain), float(-intercept / gain)


def fit_model(codes, skew_deg, vtrim_i, vtrim_q, fc_hz, detector_skew_deg, detector_output_v,
              comparator_noise_v=0.0, comparator_threshold_v=0.0, resistance_scale=1.0,
              capacitance_scale=1.0, temp_c=27.0, qi_ratio_db=None):
    """Model fitted to a 32-code transistor trim sweep and to the detector's points.

    Three parameters are fitted by least squares on the skew: the shunts' beta and
    turn-on voltage, and an additive skew of the rest of the chain. The gate
    capacitance behind each coupling capacitor stays at its layout estimate, because
    the skew sweep hardly constrains it (at tt the rms residual moves from 0.038 to
    0.021 degree between 50 fF and 1 pF, and a free fit drifts to about 1 pF). The
    kit's corner moves the resistors and capacitors by resistance_scale and
    capacitance_scale.

    Given the sweep's Q over I tap amplitude ratio per code (dB), a fourth parameter,
    the chain's own gain ratio, is fitted to it afterwards; it moves no phase.
    """
    codes = _finite_vector("codes", codes, CODES)
    if not np.array_equal(np.sort(codes), np.arange(CODES)):
        raise ModelError("codes must be 0 to 31, each once")
    codes = codes.astype(int)
    skew = _finite_vector("skew_deg", skew_deg, CODES)
    vtrim_i = _finite_vector("vtrim_i", vtrim_i, CODES)
    vtrim_q = _finite_vector("vtrim_q", vtrim_q, CODES)
    fc_hz = _positive("fc_hz", fc_hz)
    if not BAND_HZ[0] * 0.5 < fc_hz < BAND_HZ[1] * 2:
        raise ModelError(f"carrier {fc_hz:.4g} Hz is far outside the band")
    order = np.argsort(codes)
    codes, skew, vtrim_i, vtrim_q = codes[order], skew[order], vtrim_i[order], vtrim_q[order]
    if np.ptp(skew) < 0.5:
        raise ModelError("the skew does not move with the code")
    if np.ptp(vtrim_i) < 1e-3 or np.ptp(vtrim_q) < 1e-3:
        raise ModelError("vtrim does not move with the code")
    if np.corrcoef(codes, vtrim_i)[0, 1] < 0.9 or np.corrcoef(codes, vtrim_q)[0, 1] > -0.9:
        raise ModelError("vtrim_i must rise and vtrim_q fall with the code")
    gain, null = fit_detector(detector_skew_deg, detector_output_v)

    dac = Dac.fit(codes, vtrim_i, vtrim_q)
    network = Network().scaled(_positive("resistance_scale", resistance_scale),
                               _positive("capacitance_scale", capacitance_scale))
    smoothing = 2 * SUBTHRESHOLD_SLOPE * BOLTZMANN_OVER_Q * (_finite("temp_c", temp_c) + 273.15)

    def build(parameters):
        beta, turn_on, offset = parameters
        return Model(network=network, shunt=Shunt(np.full(4, beta), np.full(4, turn_on), smoothing), dac=dac,
                     fc_hz=fc_hz, skew_offset_deg=offset, detector_gain_v_per_deg=gain, detector_null_deg=null,
                     comparator_threshold_v=comparator_threshold_v, comparator_noise_v=comparator_noise_v)

    def residual(parameters):
        return build(parameters).skew_deg(codes) - skew

    # several starts on the turn-on voltage, because the softplus leaves flat valleys
    lowest = min(vtrim_i.min(), vtrim_q.min())
    best = None
    for start_on in (lowest - 0.3, lowest - 0.1, lowest + 0.05):
        try:
            start_on = min(max(start_on, 0.01), 1.79)
            result = least_squares(residual, (2e-3, start_on, 0.0), x_scale=(1e-3, 0.1, 1.0),
                                   bounds=((1e-6, 0.0, -45.0), (0.1, 1.8, 45.0)))
        except (ValueError, np.linalg.LinAlgError) as error:
            raise ModelError(f"the fit failed ({error})") from None
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise ModelError(f"the fit did not converge ({best.message})")
    model = copy.deepcopy(build(best.x))
    model.fit_residual_deg = float(np.sqrt(np.mean(best.fun ** 2)))

    if qi_ratio_db is not None:
        ratio = _finite_vector("qi_ratio_db", qi_ratio_db, CODES)[order]
        difference = ratio - model.qi_ratio_db(codes)
        model.qi_gain_db = float(np.mean(difference))
        model.amplitude_residual_db = float(np.sqrt(np.mean((difference - model.qi_gain_db) ** 2)))
    return model


def trim_figures(skews):
    """Authority each way from mid-scale (the smaller) and the largest step, as the trim bench reads them."""
    skews = _finite_vector("skews", skews, CODES)
    steps = np.abs(np.diff(skews))
    return {"authority_deg": float(min(abs(skews[0] - skews[MID_SCALE]), abs(skews[-1] - skews[MID_SCALE]))),
            "step_max_deg": float(np.max(steps))}
