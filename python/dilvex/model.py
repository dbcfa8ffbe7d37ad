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
class Model:
    input: InputStage
    node: LoadNode
    gain: GainStage
    follower: Follower
    noise: NoiseSources
    mismatch: Mismatch
    fixture: Fixture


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
        "load": root2 * m.sink_current * r_l * m.load_sigma * to_output,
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


def supply_gain(model, frequency):
    """|outp - outn|/|vdd| for one sigma of R_L mismatch between the halves.

    A relative change d of one R_L moves its node by vdd d (Z_a/R_L)(1 - Z_a/R_L), Z_a the impedance
    at the node. Left out: R_D and the CMFB, the DAC, and the different pad networks."""
    c = chain(model, frequency)
    share = (c["pad"] + model.input.transconductance) / c["det"] / model.node.resistance
    return (math.sqrt(2) * model.mismatch.load_sigma * np.abs(share * (1 - share))
            * np.abs(c["a_d"] * c["a_sf"]))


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


def cell_devices(netlist, cell):
    # instances of one subcircuit with W, L and nf where they are numbers
    text = re.sub(r"\n\+", " ", netlist)
    inside = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not inside:
        raise ModelError(f"netlist has no subcircuit {cell}")
    devices = {}
    for line in inside[1].splitlines():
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
