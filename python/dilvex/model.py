import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from dilvex.errors import ModelError
from dilvex.eye import eye_opening
from dilvex.prbs import prbs7

BOLTZMANN = 1.380649e-23

# the eye bench: PRBS7 at 400 Mb/s, 0 to 10 uA, 150 ps edges, 254 bits after one settling period
PERIOD = 2.5e-9
EDGE = 150e-12
HIGH = 10e-6
EYE_START = 20e-9
EYE_SETTLE_BITS = 127
EYE_BITS = 254

# the noise bench's band; the noisy eye run injects from 1 MHz, below which noise moves ones and
# zeros alike over the 635 ns window
NOISE_BAND = (1e3, 400e6)
NOISY_EYE_BAND = (1e6, 400e6)
BER_TARGET = 1e-12
# PRBS31 holds every 31-bit pattern but all zeros
PRBS31_WINDOW = 31


# the specification's photodiode and bond wire, and the bench's ring pad on each pin
@dataclass
class Fixture:
    photodiode_c: float = 0.3e-12
    photodiode_r: float = 50.0
    wire_l: float = 1e-9
    wire_q: float = 20.0
    wire_q_frequency: float = 400e6
    ring_pad_c: float = 100e-15
    temperature: float = 27.0

    @property
    def wire_r(self):
        return 2 * math.pi * self.wire_q_frequency * self.wire_l / self.wire_q


@dataclass
class InputStage:
    transconductance: float     # common-gate gm + gmb + gds
    output_conductance: float   # its gds
    pad_conductance: float      # sinks and ESD
    pad_capacitance: float      # the core's, ring pad apart
    replica_conductance: float
    replica_capacitance: float  # with the replica MIM


@dataclass
class LoadNode:
    resistance: float           # R_L
    capacitance: float          # C_a less the pair's gate-drain part
    miller: float               # gate-drain, a to gn


@dataclass
class GainStage:
    gain: float                 # A_d = gm R_out, a to gp - gn
    pole: float                 # of A_d, Hz
    output_resistance: float    # R_D loaded by CMFB sense and correction
    output_capacitance: float   # what a current into gn or gp sees


@dataclass
class Follower:
    gain: float                 # A_sf
    output_conductance: float
    output_capacitance: float   # 150 fF and its own


@dataclass
class NoiseSources:
    # one-sided, A^2/Hz, each where it enters the chain
    frequency: np.ndarray
    sink: np.ndarray            # into each pad: sinks, degeneration, ESD
    common_gate: np.ndarray     # drain to source of each common-gate device
    load: np.ndarray            # into a and b: R_L
    gain_stage: np.ndarray      # floating, gn to gp: pair, R_D, CMFB
    follower: np.ndarray        # into each output: follower and its sink


@dataclass
class Mismatch:
    # per side; sigmas of Vth in V, of resistors relative
    sink_current: float
    sink_transconductance: float     # dI/dVth of the degenerated sink
    degeneration: float              # R_S
    load_drop: float                 # across R_L
    load_sigma: float
    degeneration_sigma: float
    sink_vth_sigma: float
    pair_vth_sigma: float
    drain_drop: float                # across R_D
    drain_resistance: float
    drain_sigma: float
    correction_transconductance: float
    correction_vth_sigma: float
    follower_vth_sigma: float
    follower_sink_transconductance: float
    follower_sink_vth_sigma: float


@dataclass
class InputRipple:
    # per volt of supply at code 0, on the supply grid
    pad: np.ndarray                  # pad_in, the photodiode on it
    load: np.ndarray                 # across R_L: node a less its rail


@dataclass
class GainRipple:
    # gain stage and followers at one operating point of the outputs; ac per volt of supply
    imbalance: float                 # dc gp - gn
    gain: float                      # dc gp - gn over a - b
    output_imbalance: np.ndarray     # outp - outn per volt of dc gp - gn
    input_imbalance: np.ndarray      # the same per volt of dc a - b, gp - gn held
    drain: np.ndarray                # across R_D: supply less the outputs' common mode
    correction: np.ndarray           # source to gate of the correction devices
    correction_current: float        # into one output, per volt of its devices' Vth
    correction_slope: float          # their gm per volt of Vth


@dataclass
class TrimDac:
    full_scale: float                # dc current at code 15 or -15
    plus: np.ndarray                 # gp less gn current into the DAC per volt of supply at 15
    minus: np.ndarray                # at -15


@dataclass
class Supply:
    frequency: np.ndarray
    input: InputRipple
    points: dict                     # GainRipple at codes 0, 15 and -15
    dac: TrimDac


@dataclass
class Model:
    input: InputStage
    node: LoadNode
    gain: GainStage
    follower: Follower
    noise: NoiseSources
    mismatch: Mismatch
    fixture: Fixture
    supply: Supply = None


def thermal(temperature):
    return 4 * BOLTZMANN * (temperature + 273.15)


def chain(model, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    fx, stage, node, gain, follower = model.fixture, model.input, model.node, model.gain, model.follower

    # photodiode source with C_pd, R_pd and the bond wire as a Norton source at the pad
    series = fx.photodiode_r + fx.wire_r + s * fx.wire_l
    photodiode_gain = 1 / (1 + s * fx.photodiode_c * series)
    photodiode_admittance = s * fx.photodiode_c * photodiode_gain

    pad = photodiode_admittance + s * fx.ring_pad_c + stage.pad_conductance + s * stage.pad_capacitance
    replica = s * fx.ring_pad_c + stage.replica_conductance + s * stage.replica_capacitance

    a_d = gain.gain / (1 + s / (2 * math.pi * gain.pole))
    a_sf = follower.gain / (1 + s * follower.output_capacitance / follower.output_conductance)

    # gn swings -A_d/2 against a, so the gate-drain capacitance counts 1 + A_d/2 times
    load = 1 / node.resistance + s * node.capacitance + s * node.miller * (1 + a_d / 2)

    # common-gate two-port: i_pad = (Y_pad + G) v_pad - g_o v_a, i_a = -G v_pad + (Y_a + g_o) v_a
    g, g_o = stage.transconductance, stage.output_conductance
    det = pad * (load + g_o) + g * load
    det_replica = replica * (load + g_o) + g * load
    return dict(s=s, photodiode_gain=photodiode_gain, photodiode_admittance=photodiode_admittance, pad=pad,
                replica=replica, det=det, det_replica=det_replica, a_d=a_d, a_sf=a_sf)


def transimpedance(model, frequency):
    c = chain(model, frequency)
    # G/det is R_L times the current division at low frequency
    return c["photodiode_gain"] * model.input.transconductance / c["det"] * c["a_d"] * c["a_sf"]


def falling_crossing(frequency, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if not below.size or below[0] == 0:
        raise ModelError(f"response does not fall through {level:.4g} inside the sweep")
    k = below[0]
    # linear between points, as ngspice's meas
    return float(np.interp(level, [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]]))


def bandwidth(model, low=1e6, high=10e9, points=4000):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    reference = abs(transimpedance(model, [10e6])[0])
    return falling_crossing(frequency, np.abs(transimpedance(model, frequency)), reference / math.sqrt(2))


def density_at(noise, name, frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < noise.frequency[0] * (1 - 1e-9) or frequency.max() > noise.frequency[-1] * (1 + 1e-9):
        raise ModelError(f"noise of {name} is known from {noise.frequency[0]:g} to {noise.frequency[-1]:g} Hz, "
                         f"not {frequency.min():g} to {frequency.max():g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(getattr(noise, name))))


def output_noise(model, frequency):
    """Density of outp - outn in V^2/Hz, by source.

    Left out: the bias lines, common to both halves; the DAC, off at code 0; the trim reference."""
    c = chain(model, frequency)
    g = model.input.transconductance
    to_output = np.abs(c["a_d"] * c["a_sf"]) ** 2
    n = model.noise
    terms = {}
    for side, pad, det in (("", c["pad"], c["det"]), ("replica ", c["replica"], c["det_replica"])):
        # v_a = (G i_pad - Y_pad i_cg + (Y_pad + G) i_a)/det
        terms[side + "sink"] = density_at(n, "sink", frequency) * np.abs(g / det) ** 2 * to_output
        terms[side + "common gate"] = density_at(n, "common_gate", frequency) * np.abs(pad / det) ** 2 * to_output
        terms[side + "load"] = density_at(n, "load", frequency) * np.abs((pad + g) / det) ** 2 * to_output
    # R_pd and the bond wire in series with the photodiode
    series_r = model.fixture.photodiode_r + model.fixture.wire_r
    terms["photodiode"] = (thermal(model.fixture.temperature) * series_r * np.abs(c["photodiode_admittance"]) ** 2
                           * np.abs(g / c["det"]) ** 2 * to_output)
    # a floating current from gn to gp sees both sides' output impedance
    gain = model.gain
    differential = 2 * gain.output_resistance / (1 + c["s"] * gain.output_resistance * gain.output_capacitance)
    terms["gain stage"] = density_at(n, "gain_stage", frequency) * np.abs(differential * c["a_sf"]) ** 2
    f = model.follower
    terms["followers"] = (2 * density_at(n, "follower", frequency)
                          / np.abs(f.output_conductance + c["s"] * f.output_capacitance) ** 2)
    return terms


def band(low, high, per_decade=200):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def output_noise_rms(model, low, high):
    frequency = band(low, high)
    return math.sqrt(np.trapezoid(sum(output_noise(model, frequency).values()), frequency))


def input_noise_rms(model, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    # as the noise bench: over the 10 MHz transimpedance
    return output_noise_rms(model, low, high) / abs(transimpedance(model, [10e6])[0])


def noise_terms_rms(model, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    frequency = band(low, high)
    reference = abs(transimpedance(model, [10e6])[0])
    return {name: math.sqrt(np.trapezoid(density, frequency)) / reference
            for name, density in output_noise(model, frequency).items()}


def input_noise_density(model, frequency):
    return np.sqrt(sum(output_noise(model, frequency).values())) / abs(transimpedance(model, [10e6])[0])


def offset_terms(model):
    """Output offset sigmas in V, each per side times sqrt 2 for the two halves.

    Left out: the common-gate devices, whose Vth moves the pad and not the current; the DAC, off at
    code 0; the CMFB sense and the tail, which act on the common mode."""
    m = model.mismatch
    to_output = model.gain.gain * model.follower.gain
    r_l, r_out = model.node.resistance, model.gain.output_resistance
    a_sf, g_sf = model.follower.gain, model.follower.output_conductance
    root2 = math.sqrt(2)
    return {
        "load": root2 * m.load_drop * m.load_sigma * to_output,
        # dI = G_sink (dVth + I dR_S)
        "sink": root2 * m.sink_transconductance * r_l * to_output * math.hypot(
            m.sink_vth_sigma, m.sink_current * m.degeneration * m.degeneration_sigma),
        "pair": root2 * m.pair_vth_sigma * to_output,
        "drain": root2 * m.drain_drop * m.drain_sigma * r_out / m.drain_resistance * a_sf,
        "correction": root2 * m.correction_transconductance * m.correction_vth_sigma * r_out * a_sf,
        "follower": root2 * math.hypot(m.follower_vth_sigma * a_sf,
                                       m.follower_sink_transconductance * m.follower_sink_vth_sigma / g_sf),
    }


def offset_sigma(model):
    return math.sqrt(sum(term ** 2 for term in offset_terms(model).values()))


# the psrr bench's codes: the sample's trimmed code and both ends of the range
TRIMMED = "trimmed"
SUPPLY_CODES = (TRIMMED, 15, -15)
SUPPLY_TERMS = ("load", "sink", "pair", "drain", "correction")


def output_impedance(model, s):
    # gp - gn for a current into one output
    gain = model.gain
    return gain.output_resistance / (1 + s * gain.output_resistance * gain.output_capacitance)


def supply_paths(model, code):
    """outp - outn per volt of supply at the trimmed code, 15 or -15, on the supply grid: the nominal paths,
    and each mismatch term at one sigma of the difference between the halves.

    T and K are the ripple at the outputs per volt of dc imbalance between a and b (gp - gn held) and
    between gp and gn, at an operating point of the outputs.

    Nominal: the pads ripple alike but carry unequal admittances, the photodiode against the replica, so
    the input stages take different currents. At full scale the DAC takes its current from one output: the
    outputs move apart by about I_fs R_out, the CMFB raises the correction devices by half of it a side, and
    the imbalance converts at K of that point; the DAC's own current ripple adds to it.

    Mismatch: each term moves a and b or gp and gn apart, which converts at T and K; R_L, R_D and the
    correction devices also pass different shares of their own ripple current. The trim brings gp - gn back
    to zero through the DAC, so at the trimmed code the DAC's own ripple for that shift stands in for K.

    Left out: the common-gate devices, clamps and followers, the CMFB sense and amplifier, the DAC's units,
    and the drift of the trimmed offset to the corner's supply and temperature."""
    supply = model.supply
    if supply is None:
        raise ModelError("the model has no supply runs")
    if code not in SUPPLY_CODES:
        raise ModelError(f"no supply path at code {code}")
    c = chain(model, supply.frequency)
    g = model.input.transconductance
    to_output = c["a_d"] * c["a_sf"]
    to_difference = output_impedance(model, c["s"]) * c["a_sf"]

    # Y v_pad more drawn from pad_in than from pad_rep, through the replica side's G/det to a
    nominal = {"pad": -(c["pad"] - c["replica"]) * supply.input.pad * g / c["det_replica"] * to_output}
    if code == TRIMMED:
        point = supply.points[0]
        # the DAC moves gp - gn by -V, and its ripple current with it
        output_conversion = supply.dac.plus * to_difference / supply.points[15].imbalance
    else:
        point = supply.points[code]
        nominal["full scale"] = point.output_imbalance * point.imbalance
        nominal["dac"] = -(supply.dac.plus if code > 0 else supply.dac.minus) * to_difference
        output_conversion = point.output_imbalance
    # per volt of a - b, gp - gn following
    input_conversion = point.input_imbalance + output_conversion * point.gain

    m = model.mismatch
    root2 = math.sqrt(2)
    share = (c["pad"] + g) / c["det"] / model.node.resistance
    r_out = model.gain.output_resistance
    mismatch = {
        # R_L high by d: a falls by d times its drop, and its ripple current by d
        "load": root2 * m.load_sigma * (-m.load_drop * input_conversion + supply.input.load * share * to_output),
        "sink": root2 * m.sink_transconductance * model.node.resistance * math.hypot(
            m.sink_vth_sigma, m.sink_current * m.degeneration * m.degeneration_sigma) * input_conversion,
        "pair": root2 * m.pair_vth_sigma * input_conversion,
        # R_D high by d: the same at an output
        "drain": root2 * m.drain_sigma / m.drain_resistance * (m.drain_drop * r_out * output_conversion
                                                               + point.drain * to_difference),
        # dI and dgm of one side's correction devices
        "correction": root2 * m.correction_vth_sigma * (
            point.correction_current * r_out * output_conversion
            + point.correction_slope * point.correction * to_difference),
    }
    return nominal, mismatch


def supply_nominal(model, code):
    nominal, _ = supply_paths(model, code)
    return float(np.max(np.abs(sum(nominal.values()))))


def supply_sigma(model, code):
    _, mismatch = supply_paths(model, code)
    return np.sqrt(sum(np.abs(term) ** 2 for term in mismatch.values()))


def supply_draws(model, count=20, sets=1000, seed=1):
    """Supply gains of sets of count mismatch samples, each worst over the grid and the bench's codes.

    A sample is one standard normal a mismatch term, the same at every code."""
    paths = {code: supply_paths(model, code) for code in SUPPLY_CODES}
    draws = np.random.default_rng(seed).standard_normal((sets * count, len(SUPPLY_TERMS)))
    worst = np.zeros(sets * count)
    for nominal, mismatch in paths.values():
        terms = np.array([mismatch[name] for name in SUPPLY_TERMS])
        worst = np.maximum(worst, np.abs(sum(nominal.values()) + draws @ terms).max(axis=1))
    return worst.reshape(sets, count)


def supply_worst(model, count=20, sets=1000, seed=1):
    """Expected largest supply gain of count samples."""
    return float(supply_draws(model, count, sets, seed).max(axis=1).mean())


def supply_figures(model, count=20):
    """Nominal gain at the trimmed code and at the worse end of the range, the mismatch sigma at the worse
    end, and the expected worst of count samples."""
    ends = (15, -15)
    return {"systematic": supply_nominal(model, TRIMMED),
            "full_scale": max(supply_nominal(model, code) for code in ends),
            "sigma": max(float(np.max(supply_sigma(model, code))) for code in ends),
            "worst": supply_worst(model, count)}


def supply_breakdown(model):
    """Code, frequency, nominal paths and mismatch sigmas where the nominal gain and one sigma together are
    largest."""
    best = None
    for code in SUPPLY_CODES:
        nominal, mismatch = supply_paths(model, code)
        level = np.abs(sum(nominal.values())) + supply_sigma(model, code)
        k = int(np.argmax(level))
        if best is None or level[k] > best[0]:
            best = (level[k], code, k, nominal, mismatch)
    _, code, k, nominal, mismatch = best
    return (code, float(model.supply.frequency[k]), {name: float(abs(path[k])) for name, path in nominal.items()},
            {name: float(abs(term[k])) for name, term in mismatch.items()})


def response(model, current, step):
    # by FFT, padded against wrap-around
    count = 1 << int(math.ceil(math.log2(2 * len(current))))
    frequency = np.fft.rfftfreq(count, step)
    spectrum = np.fft.rfft(np.asarray(current, dtype=float), count) * transimpedance(model, frequency)
    return np.fft.irfft(spectrum, count)[:len(current)]


def pattern_current(bits, time, start, high=HIGH, period=PERIOD, edge=EDGE):
    # as the eye bench's source: each change a ramp of one edge from the start of its bit
    times, levels = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        target = high if bit else 0.0
        if target == level:
            continue
        begin = start + index * period
        times += [begin, begin + edge]
        levels += [level, target]
        level = target
    return np.interp(time, times, levels)


def pulse_cursors(model, step=PERIOD / 250, before=2):
    """One bit's response in V/A at the best phase: cursors -before to PRBS31_WINDOW - before - 1."""
    leading = 5
    time = np.arange(int((PRBS31_WINDOW + 2 * leading) * PERIOD / step)) * step
    pulse = response(model, pattern_current([0] * leading + [1, 0], time, 0.0, high=1.0), step)
    per_bit = int(round(PERIOD / step))
    best = None
    for offset in range(per_bit):
        index = (leading - before) * per_bit + offset + per_bit * np.arange(PRBS31_WINDOW)
        cursors = pulse[index]
        opening = 2 * cursors[before] - np.sum(np.abs(cursors))
        if best is None or opening > best[0]:
            best = (opening, cursors)
    return best[1], before


def prbs31_opening(model):
    """Worst-case opening per ampere, and the settled swing, over PRBS31.

    Every pattern of the 31 bits around the sampled one occurs, so the worst one and the worst zero
    meet each other cursor at its worst: opening = main - sum of |others|."""
    cursors, main = pulse_cursors(model)
    opening = 2 * cursors[main] - np.sum(np.abs(cursors))
    return float(opening), float(abs(transimpedance(model, [0.0])[0]))


def ber(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_for_ber(target=BER_TARGET):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ber(middle) > target else (low, middle)
    return (low + high) / 2


def ber_curve(opening, sigma_out, amplitudes):
    # Q = A opening/(2 sigma_out), the worst pattern at each level
    return [ber(amplitude * opening / (2 * sigma_out)) for amplitude in amplitudes]


def sensitivity(opening, sigma_out, target=BER_TARGET):
    if opening <= 0:
        raise ModelError("intersymbol interference alone closes the eye")
    return 2 * q_for_ber(target) * sigma_out / opening


def expected_maximum(count):
    # E[max of count standard normals] = integral of x n phi(x) Phi(x)^(n - 1)
    if count < 1:
        raise ModelError(f"no expected maximum of {count} samples")
    x = np.linspace(-12, 12, 24001)
    phi = np.exp(-x ** 2 / 2) / math.sqrt(2 * math.pi)
    cumulative = 0.5 * np.array([math.erfc(-value / math.sqrt(2)) for value in x])
    return float(np.trapezoid(x * count * phi * cumulative ** (count - 1), x))


def prbs7_eye(model, step=10e-12):
    """The eye bench's pattern, window and opening on the model, without noise."""
    bits = prbs7(0x7F, EYE_SETTLE_BITS + EYE_BITS)
    time = np.arange(int((EYE_START + (len(bits) + 4) * PERIOD) / step) + 1) * step
    voltage = response(model, pattern_current(bits, time, EYE_START), step)
    measured = bits[EYE_SETTLE_BITS:]
    return eye_opening(time, voltage, PERIOD, EYE_START + EYE_SETTLE_BITS * PERIOD, measured), measured


def noisy_eye(eye, bits, sigma_out):
    """Opening in percent of the settled swing with output noise sigma_out over the window.

    opening = ISI opening - sigma_out (E[max of n_one normals] + E[max of n_zero normals]): the lowest
    one and the highest zero each fall by the largest noise among their samples."""
    ones = sum(bits)
    opening = eye.opening - sigma_out * (expected_maximum(ones) + expected_maximum(len(bits) - ones))
    return 100 * opening / eye.swing


def parameters_table(model):
    return {name: asdict(getattr(model, name)) for name in ("input", "node", "gain", "follower", "mismatch", "fixture")}


# block results, ngspice ASCII raw files

def read_raw(path, names=()):
    """Vectors of an ngspice ASCII raw file by lower-case name, first plot only."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"block result {path.name} is missing: {error.strerror}") from None
    header, variables = {}, []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Values:"):
            break
        if line.startswith("Variables:"):
            count = header_number(header, "no. variables", path)
            fields = [entry.split() for entry in lines[index:index + count]]
            if len(fields) < count or any(len(entry) < 2 for entry in fields):
                raise ModelError(f"{path.name}: variable list is cut short")
            variables = [entry[1].lower() for entry in fields]
            index += count
            continue
        key, _, text = line.partition(":")
        header[key.strip().lower()] = text.strip()
    else:
        raise ModelError(f"{path.name}: no values")
    points = header_number(header, "no. points", path)
    is_complex = "complex" in header.get("flags", "")
    words = " ".join(lines[index:]).split()
    width = len(variables) + 1
    if not variables or len(words) != points * width:
        raise ModelError(f"{path.name}: {len(words)} fields for {points} points of {len(variables)} vectors")
    data = np.zeros((points, len(variables)), dtype=complex if is_complex else float)
    for point in range(points):
        for column, word in enumerate(words[point * width + 1:(point + 1) * width]):
            try:
                parts = [float(part) for part in word.split(",")]
            except ValueError:
                raise ModelError(f"{path.name}: {word!r} is not a number") from None
            if len(parts) != (2 if is_complex else 1):
                raise ModelError(f"{path.name}: {word!r} is not a {'complex' if is_complex else 'real'} value")
            data[point, column] = complex(*parts) if is_complex else parts[0]
    if not np.isfinite(data).all():
        raise ModelError(f"{path.name}: holds nan or inf")
    vectors = {name: data[:, column] for column, name in enumerate(variables)}
    for name in names:
        if name.lower() not in vectors:
            raise ModelError(f"{path.name}: no vector {name}")
    return vectors


def header_number(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise ModelError(f"{path.name}: no '{key}' line") from None


def value(vectors, name):
    return float(np.real(vectors[name.lower()][0]))


def device_totals(vectors):
    # onoise.m.PATH.MODEL and onoise_r.PATH are totals; their parts add .id, _thermal and so on
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    named = set(names)
    return [name for name in names if not any(name[:k] in named for k in range(len(name)) if name[k] in "._")]


def referred_density(path, groups):
    """Each group's noise in A^2/Hz at the run's test source: its devices' output over the source's gain.

    A group's devices must inject where the test source does, so that one gain refers them."""
    vectors = read_raw(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = np.real(vectors["frequency"])
    gain = vectors["onoise_spectrum"].real / vectors["inoise_spectrum"].real
    if not (gain > 0).all():
        raise ModelError(f"{Path(path).name}: no gain from the test source")
    devices = device_totals(vectors)
    result = {}
    for label, prefixes in groups.items():
        chosen = [name for name in devices if any(f".{prefix}" in name for prefix in prefixes)]
        if not chosen:
            raise ModelError(f"{Path(path).name}: no noise from {', '.join(prefixes)}")
        result[label] = sum(vectors[name].real ** 2 for name in chosen) / gain ** 2
    return frequency, result


def noise_sources(frequency, densities):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise ModelError("noise frequencies are not positive and rising")
    for name in ("sink", "common_gate", "load", "gain_stage", "follower"):
        density = np.asarray(densities.get(name, []), dtype=float)
        if density.shape != frequency.shape or not (np.isfinite(density).all() and (density > 0).all()):
            raise ModelError(f"noise of {name} is missing or not a positive density on the common grid")
    return NoiseSources(frequency, **{name: np.asarray(density, dtype=float) for name, density in densities.items()})


def near(run, target):
    frequency = np.real(run["frequency"])
    k = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[k] / target)) > 0.1:
        raise ModelError(f"no point near {target:g} Hz in a block run")
    return k, 2 * math.pi * frequency[k]


CORE_RUNS = {"pad": ["v(pad_in)", "v(xcore.a)"], "node": ["v(xcore.a)", "v(gp)", "v(gn)"],
             "output": ["v(xcore.a)", "v(gp)", "v(gn)"], "pad_held": ["v(pad_in)"],
             "replica_held": ["v(pad_rep)"]}


def required(runs, names):
    for run, vectors in names.items():
        if run not in runs:
            raise ModelError(f"no {run} run among the block results")
        for vector in ["frequency", *vectors]:
            if vector not in runs[run]:
                raise ModelError(f"{run} run has no {vector}")


def core_parameters(core, low_frequency, mid_frequency):
    """Input stage, node a and gain stage from small-signal runs of the core.

    Runs: pad (current into pad_in), node (into a), output (floating, gn to gp), pad_held and
    replica_held (into pad_in or pad_rep with a or b held by a large capacitor)."""
    required(core, CORE_RUNS)
    pad, node, output = core["pad"], core["node"], core["output"]
    low, _ = near(pad, low_frequency)
    mid, omega = near(pad, mid_frequency)
    for run in (node, output, core["pad_held"], core["replica_held"]):
        if run["frequency"].shape != pad["frequency"].shape or not np.allclose(run["frequency"], pad["frequency"]):
            raise ModelError("core runs are not on one frequency grid")
    s = 1j * omega

    y_held = 1 / core["pad_held"]["v(pad_in)"]
    y_open = 1 / pad["v(pad_in)"]
    pad_to_a = pad["v(xcore.a)"] / pad["v(pad_in)"]
    y_node = 1 / node["v(xcore.a)"]

    # at low frequency: y_held = g_pad + G, y_open = y_held - g_o a/pad, a/pad = G/(Y_a + g_o), and
    # y_node = Y_a + g_o g_pad/y_held with the pad open
    g_o = (y_held[low].real - y_open[low].real) / pad_to_a[low].real
    g = pad_to_a[low].real * y_node[low].real / (1 - pad_to_a[low].real * g_o / y_held[low].real)
    pad_admittance = y_held - g
    replica_admittance = 1 / core["replica_held"]["v(pad_rep)"] - g

    # a current into a and one into the outputs load a alike but for the gate-drain capacitance,
    # which sees gn/a of each run
    gn_node = node["v(gn)"] / node["v(xcore.a)"]
    gn_output = output["v(gn)"] / output["v(xcore.a)"]
    miller = (y_node[mid] / (s * (gn_output[mid] - gn_node[mid]))).real
    # the node run has the common-gate device on an open pad
    load = y_node - g_o * pad_admittance / (pad_admittance + g)
    capacitance = (load[mid] - s * miller * (1 - gn_node[mid])).imag / omega

    # A_d and its pole from a to the outputs, with b free as in use: gp's Miller loop through b
    # loads the outputs, a's own is the Miller term at a
    a_d = (node["v(gp)"] - node["v(gn)"]) / node["v(xcore.a)"]
    pole = omega / (abs(a_d[low]) / a_d[mid]).imag / (2 * math.pi)
    z_out = (output["v(gp)"] - output["v(gn)"]) / 2

    stage = InputStage(g, g_o, pad_admittance[low].real, pad_admittance[mid].imag / omega,
                       replica_admittance[low].real, replica_admittance[mid].imag / omega)
    node_a = LoadNode(1 / load[low].real, capacitance, miller)
    gain = GainStage(abs(a_d[low]), pole, abs(z_out[low]), (1 / z_out[mid]).imag / omega)
    checked("core", {**asdict(stage), **asdict(node_a), **asdict(gain)},
            signed=("pad_conductance", "replica_conductance"))
    return stage, node_a, gain


def follower_parameters(gain_run, output_run, low_frequency, mid_frequency):
    """The follower into its load: gain from the gate, output admittance with the gate held."""
    required({"gain": gain_run, "output": output_run}, {"gain": ["v(out)"], "output": ["v(out)"]})
    low, _ = near(gain_run, low_frequency)
    mid, omega = near(gain_run, mid_frequency)
    if output_run["frequency"].shape != gain_run["frequency"].shape:
        raise ModelError("follower runs are not on one frequency grid")
    y_out = 1 / output_run["v(out)"]
    result = Follower(abs(gain_run["v(out)"][low]), y_out[low].real, y_out[mid].imag / omega)
    checked("sf_buffer", asdict(result))
    return result


SUPPLY_POINTS = {0: "zero", 15: "plus", -15: "minus"}
# each run's op and ac vectors beyond the common ones
SUPPLY_RUNS = {"base": (["probe_id", "probe_gm", "probe_shifted_id", "probe_shifted_gm"],
                        ["v(pad_in)", "v(xcore.a)", "v(xcore.vload)", "v(gp)", "v(gn)", "v(correction_gate)"]),
               "output_plus": ([], []), "output_minus": ([], []), "input_plus": ([], []), "input_minus": ([], [])}
SUPPLY_OP = ["v(gp)", "v(gn)", "v(xcore.a)", "v(xcore.b)"]
SUPPLY_AC = ["frequency", "v(outp)", "v(outn)"]
DAC_RUNS = {15: "plus", -15: "minus"}


def present(vectors, names, what):
    for name in names:
        if name not in vectors:
            raise ModelError(f"{what} has no {name}")


def supply_parameters(runs, dac, shift, count):
    """Supply ripple, its conversions and the DAC's, from runs with 1 V ac on the supply.

    runs[point][run] is an (op, ac) pair for each operating point (zero, plus, minus: the DAC at code 0, 15
    and -15) and run: base; output_plus and output_minus, a floating dc current from gn to gp; input_plus and
    input_minus, a dc current into a. The base op holds a copy of one correction device at its levels, and one
    with its gate moved up by shift. dac[name] is the (op, ac) pair of the DAC alone at 15 (plus) or -15
    (minus), its outputs held; count is the correction devices a side."""
    for name in SUPPLY_POINTS.values():
        for run, (op_names, ac_names) in SUPPLY_RUNS.items():
            if run not in runs.get(name, {}):
                raise ModelError(f"no {run} supply run at the {name} point among the block results")
            op, ac = runs[name][run]
            present(op, SUPPLY_OP + op_names, f"{run} supply run at the {name} point")
            present(ac, SUPPLY_AC + ac_names, f"{run} supply run at the {name} point")
    for name in DAC_RUNS.values():
        if name not in dac:
            raise ModelError(f"no DAC supply run at {name} full scale among the block results")
        op, ac = dac[name]
        present(op, ["i(vinjp)", "i(vinjn)"], f"DAC supply run at {name} full scale")
        present(ac, ["frequency", "i(vinjp)", "i(vinjn)"], f"DAC supply run at {name} full scale")
    frequency = np.real(runs["zero"]["base"][1]["frequency"])
    grids = [ac["frequency"] for point in runs.values() for _, ac in point.values()]
    grids += [ac["frequency"] for _, ac in dac.values()]
    if any(grid.shape != frequency.shape or not np.allclose(grid, frequency) for grid in grids):
        raise ModelError("supply runs are not on one frequency grid")
    if frequency.size < 2 or frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise ModelError("supply frequencies are not positive and rising")

    def garbled(what, number):
        return ModelError(f"supply runs: {what} comes out as {number:.4g}, so a block result is garbled")

    def apart(op, plus, minus):
        return value(op, plus) - value(op, minus)

    def change(point, run, plus, minus):
        # dc change of plus - minus from the run's minus offset to its plus offset, and of outp - outn
        (high, high_ac), (low, low_ac) = point[f"{run}_plus"], point[f"{run}_minus"]
        return (apart(high, plus, minus) - apart(low, plus, minus),
                (high_ac["v(outp)"] - high_ac["v(outn)"]) - (low_ac["v(outp)"] - low_ac["v(outn)"]))

    points = {}
    for code, name in SUPPLY_POINTS.items():
        point = runs[name]
        op, base = point["base"]
        outputs, output_ripple = change(point, "output", "v(gp)", "v(gn)")
        if not outputs > 0:
            raise garbled(f"gp - gn moved by the floating current at the {name} point", outputs)
        inputs, input_ripple = change(point, "input", "v(xcore.a)", "v(xcore.b)")
        followed, _ = change(point, "input", "v(gp)", "v(gn)")
        if not inputs > 0:
            raise garbled(f"a - b moved by the current into a at the {name} point", inputs)
        if not followed > 0:
            raise garbled(f"gp - gn moved by the current into a at the {name} point", followed)
        output_imbalance = output_ripple / outputs
        # the device turns down as its gate rises; ngspice's sign of a pfet's id is left aside
        current = (abs(value(op, "probe_shifted_id")) - abs(value(op, "probe_id"))) / shift * count
        if not (value(op, "probe_gm") > 0 and current < 0):
            raise garbled(f"correction current per volt of Vth at the {name} point", current)
        points[code] = GainRipple(
            imbalance=apart(op, "v(gp)", "v(gn)"),
            gain=followed / inputs,
            output_imbalance=output_imbalance,
            input_imbalance=(input_ripple - output_imbalance * followed) / inputs,
            drain=1 - (base["v(gp)"] + base["v(gn)"]) / 2,
            correction=1 - base["v(correction_gate)"],
            correction_current=current,
            correction_slope=(value(op, "probe_shifted_gm") - value(op, "probe_gm")) / shift * count)
    if not points[15].imbalance < 0 < points[-15].imbalance:
        raise garbled("gp - gn at code 15", points[15].imbalance)

    # gp less gn current into the DAC: its full scale from injp at 15, from injn at -15
    taken = {code: apart(dac[name][0], "i(vinjn)", "i(vinjp)") for code, name in DAC_RUNS.items()}
    if not (taken[15] > 0 > taken[-15] and abs(taken[15] + taken[-15]) < 0.1 * taken[15]):
        raise garbled("DAC current at 15 against -15", taken[15])
    ripple = {code: dac[name][1]["i(vinjn)"] - dac[name][1]["i(vinjp)"] for code, name in DAC_RUNS.items()}

    zero = runs["zero"]["base"][1]
    return Supply(frequency, InputRipple(zero["v(pad_in)"], zero["v(xcore.a)"] - zero["v(xcore.vload)"]), points,
                  TrimDac((taken[15] - taken[-15]) / 2, ripple[15], ripple[-15]))


def checked(block, values, signed=()):
    for name, number in values.items():
        if not math.isfinite(number) or (number <= 0 and name not in signed):
            raise ModelError(f"{block}: {name} comes out as {number:.4g}, so a block result is garbled")
    return values


# kit mismatch: one device's Vth sigma is A/sqrt(W L); res_high_po's body and head each vary

def vth_sigma(coefficient, width, length, count=1):
    # per side, count equal devices in parallel, um
    return coefficient / math.sqrt(width * length) / math.sqrt(count)


def resistor_sigma(kit, width, length, count=1):
    # relative, count equal res_high_po in series or parallel, um; the kit's body and head
    # at its typical sheet values, whose split the corners keep
    body = kit["res_sheet"] * (length + 0.247) / width
    head = kit["res_head"] / (width + 0.1558)
    spread = math.hypot(body * kit["res_body_mismatch"] / math.sqrt(width * length),
                        head * kit["res_head_mismatch"] / math.sqrt(width))
    return spread / (body + head) / math.sqrt(count)


KIT_NAMES = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "nfet_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "res_body_mismatch": "sw_mm_sky130_fd_pr__res_high_po",
    "res_head_mismatch": "sw_mm_sky130_fd_pr__res_generic_po_head",
}
RES_HIGH_PO_SHEET = 325.0


def kit_mismatch(models_global, models_resistors):
    try:
        text = Path(models_global).read_text()
        resistors = Path(models_resistors).read_text()
    except OSError as error:
        raise ModelError(f"kit model file: {error}") from None
    kit = {}
    for key, name in KIT_NAMES.items():
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise ModelError(f"{Path(models_global).name} has no {name}")
        kit[key] = float(found[1])
    head = re.search(r"\brhead_ps\s*=\s*([-+0-9.eE]+)", resistors)
    if not head:
        raise ModelError(f"{Path(models_resistors).name} has no rhead_ps")
    kit["res_head"] = float(head[1])
    kit["res_sheet"] = RES_HIGH_PO_SHEET
    return kit


def cell_lines(netlist, cell):
    # one subcircuit's lines, continuations joined
    text = re.sub(r"\n\+", " ", netlist)
    inside = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not inside:
        raise ModelError(f"netlist has no subcircuit {cell}")
    return inside[1].splitlines()


def cell_devices(netlist, cell):
    # instances of one subcircuit with W, L and nf where they are numbers
    devices = {}
    for line in cell_lines(netlist, cell):
        fields = line.split()
        if fields and fields[0][0] in "xX":
            devices[fields[0].lower()] = {key.lower(): float(number) for key, number in
                                          re.findall(r"\s(w|l|nf)=([0-9.eE+-]+)(?=\s|$)", line, re.I)}
    return devices


def geometry(devices, name, *keys):
    try:
        return [devices[name.lower()][key] for key in keys]
    except KeyError:
        raise ModelError(f"no {'/'.join(keys)} for device {name}") from None
