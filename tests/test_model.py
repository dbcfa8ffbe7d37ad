import functools
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from dilvex import model
from dilvex.errors import DilvexError, ModelError
from dilvex.eye import Eye

CASES = Path(__file__).parent / "cases" / "model"
FOUR_KT = model.thermal(27)
SWEEP = np.logspace(6, math.log10(3e9), 135)
QUIET = 1e-40


@functools.cache
def results():
    """The known-answer deck's raw files, written once for the whole test run."""
    folder = Path(tempfile.mkdtemp(prefix="rc_"))
    shutil.copy(CASES / "rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def bare_fixture():
    # no photodiode and no ring pad: the pad sees the core alone
    return model.Fixture(photodiode_c=0.0, ring_pad_c=0.0)


def quiet_noise(**levels):
    frequency = np.logspace(3, 10, 71)
    densities = {name: np.full(frequency.shape, levels.get(name, QUIET))
                 for name in ("sink", "common_gate", "load", "gain_stage", "follower")}
    return model.NoiseSources(frequency, **densities)


def mismatch(**values):
    fields = {name: 0.0 for name in model.Mismatch.__dataclass_fields__}
    fields.update(drain_resistance=1.0)
    fields.update(values)
    return model.Mismatch(**fields)


def hand_chain(node_pole, gain_pole, follower_pole=1e15, pad_capacitance=0.0, miller=0.0, output_conductance=0.0,
               pad_conductance=0.0, fixture=None, noise=None):
    # R_L 1 kOhm, G 10 mS, A_d 4, A_sf 0.8, each pole placed by its capacitance
    r_l, r_out, g_sf = 1000.0, 1200.0, 5e-3
    return model.Model(
        model.InputStage(10e-3, output_conductance, pad_conductance, pad_capacitance, pad_conductance, pad_capacitance),
        model.LoadNode(r_l, 1 / (2 * math.pi * r_l * node_pole), miller),
        model.GainStage(4.0, gain_pole, r_out, 1 / (2 * math.pi * r_out * gain_pole)),
        model.Follower(0.8, g_sf, g_sf / (2 * math.pi * follower_pole)),
        noise or quiet_noise(),
        mismatch(),
        fixture or bare_fixture())


def test_two_equal_poles():
    chain = hand_chain(500e6, 500e6)
    assert abs(model.transimpedance(chain, [1.0])[0]) == pytest.approx(1000 * 4 * 0.8, rel=1e-6)
    assert model.transimpedance(chain, [1.0])[0].real > 0
    # |1/(1 + jx)^2| = 1/sqrt 2 at x = sqrt(sqrt 2 - 1)
    assert model.bandwidth(chain) == pytest.approx(500e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-3)


def test_input_pole():
    # G/(2 pi C_pad) = 1 GHz, every other pole far
    chain = hand_chain(1e14, 1e14, pad_capacitance=10e-3 / (2 * math.pi * 1e9))
    assert model.bandwidth(chain) == pytest.approx(1e9, rel=1e-3)


def test_miller_counts_one_plus_half_the_gain():
    # C_a 100 fF with 10 fF to gn at A_d 4: 130 fF on 1 kOhm
    capacitance = 100e-15
    chain = hand_chain(1 / (2 * math.pi * 1000 * capacitance), 1e14, miller=10e-15)
    assert model.bandwidth(chain) == pytest.approx(1 / (2 * math.pi * 1000 * 130e-15), rel=1e-3)


def test_current_division_at_the_pad():
    # G 10 mS, g_o 1 mS, g_pad 1 mS: R_L G/(G + g_pad (1 + g_o R_L)) = 833.33 Ohm at a
    chain = hand_chain(1e14, 1e14, output_conductance=1e-3, pad_conductance=1e-3)
    assert abs(model.transimpedance(chain, [1.0])[0]) == pytest.approx(1000 * 10 / 12 * 4 * 0.8, rel=1e-6)


def test_photodiode_passes_all_current_at_low_frequency():
    chain = hand_chain(500e6, 800e6, fixture=model.Fixture())
    assert abs(model.transimpedance(chain, [1e3])[0]) == pytest.approx(3200, rel=1e-6)
    assert model.Fixture().wire_r == pytest.approx(0.1257, abs=1e-4)


def test_load_noise_of_both_halves():
    # 4kT/R_L into a and into b, one pole: 2 S R^2 A^2 p (atan(F/p) - atan(f/p)) at the output
    pole = 300e6
    chain = hand_chain(pole, 1e14, noise=quiet_noise(load=FOUR_KT / 1000))
    gain = 1000 * 4 * 0.8
    output = 2 * FOUR_KT / 1000 * gain ** 2 * pole * (math.atan(400e6 / pole) - math.atan(1e3 / pole))
    at_10mhz = gain / math.hypot(1, 10e6 / pole)
    assert model.input_noise_rms(chain) == pytest.approx(math.sqrt(output) / at_10mhz, rel=2e-3)
    terms = model.noise_terms_rms(chain)
    assert terms["load"] == pytest.approx(terms["replica load"], rel=1e-6)
    assert terms["load"] == pytest.approx(math.sqrt(output / 2) / at_10mhz, rel=2e-3)


def test_gain_stage_noise_sees_both_output_resistances():
    # a floating 1 pA/rtHz from gn to gp, poles far: 2 R_out A_sf
    chain = hand_chain(1e14, 1e14, noise=quiet_noise(gain_stage=1e-24))
    density = model.output_noise(chain, [1e6])["gain stage"][0]
    assert math.sqrt(density) == pytest.approx(1e-12 * 2 * 1200 * 0.8, rel=1e-6)


def test_common_gate_noise_is_held_off_by_an_open_pad():
    # the pad sees nothing but the device at low frequency, so its noise stays inside it
    chain = hand_chain(1e14, 1e14, pad_capacitance=1e-12, noise=quiet_noise(common_gate=1e-22))
    low, high = model.output_noise(chain, [1e3, 1e9])["common gate"]
    # at 1 GHz the pad capacitance takes 2 pi f C/(G + 2 pi f C) of it
    share = 2 * math.pi * 1e9 * 1e-12
    assert math.sqrt(high) == pytest.approx(1e-11 * 1000 * 3.2 * share / abs(10e-3 + 1j * share), rel=1e-3)
    assert low < 1e-6 * high


def test_offset_terms():
    chain = hand_chain(1e9, 1e9)
    chain.mismatch = mismatch(sink_current=0.6e-3, load_sigma=0.003)
    assert model.offset_sigma(chain) == pytest.approx(math.sqrt(2) * 0.6e-3 * 1000 * 0.003 * 3.2, rel=1e-9)
    chain.mismatch = mismatch(pair_vth_sigma=1e-3, follower_vth_sigma=2e-3)
    assert model.offset_sigma(chain) == pytest.approx(math.sqrt(2) * math.hypot(1e-3 * 3.2, 2e-3 * 0.8), rel=1e-9)
    chain.mismatch = mismatch(drain_drop=0.4, drain_sigma=0.005, drain_resistance=1500)
    assert model.offset_terms(chain)["drain"] == pytest.approx(math.sqrt(2) * 0.4 * 0.005 * 1200 / 1500 * 0.8)


def test_kit_sigmas():
    kit = model.kit_mismatch(CASES / "models_global.spice", CASES / "models_resistors.spice")
    assert kit["nfet"] == 3.356e-3 and kit["pfet_lvt"] == 1.089e-2
    # two 75 x 3 um sinks in parallel: 3.356 mV um/sqrt(225 um^2)/sqrt 2
    assert model.vth_sigma(kit["nfet"], 75, 3, count=2) == pytest.approx(3.356e-3 / 15 / math.sqrt(2))
    # 5.73 x 7.56 um: body 325 (7.807/5.73) = 442.8 Ohm at 2.06%/sqrt(43.3), head 345.83/5.886 = 58.76 Ohm
    # at 6.3%/sqrt(5.73): 2.077 Ohm of 501.6
    assert model.resistor_sigma(kit, 5.73, 7.56) == pytest.approx(2.077 / 501.6, rel=2e-3)
    assert model.resistor_sigma(kit, 5.73, 7.56, count=2) == pytest.approx(2.077 / 501.6 / math.sqrt(2), rel=2e-3)


def test_kit_without_coefficient(tmp_path):
    text = (CASES / "models_global.spice").read_text().replace("nfet_01v8_lvt", "nfet_01v8_hvt")
    (tmp_path / "models_global.spice").write_text(text)
    with pytest.raises(ModelError, match="nfet_01v8_lvt"):
        model.kit_mismatch(tmp_path / "models_global.spice", CASES / "models_resistors.spice")


def test_ber_and_sensitivity():
    assert model.ber(0) == 0.5
    assert model.ber(1) == pytest.approx(0.158655, rel=1e-5)
    assert model.q_for_ber(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert model.ber(model.q_for_ber(1e-12)) == pytest.approx(1e-12, rel=1e-6)
    # 1 mV rms against 1 kOhm of opening: 2 Q sigma/opening
    assert model.sensitivity(1000, 1e-3) == pytest.approx(2 * 7.0345e-6, rel=1e-4)
    assert model.ber_curve(1000, 1e-3, [2 * 7.0345e-6])[0] == pytest.approx(1e-12, rel=2e-3)
    with pytest.raises(ModelError):
        model.sensitivity(-1.0, 1e-3)


def test_expected_maximum():
    assert model.expected_maximum(1) == pytest.approx(0, abs=1e-9)
    assert model.expected_maximum(2) == pytest.approx(1 / math.sqrt(math.pi), rel=1e-6)
    assert model.expected_maximum(3) == pytest.approx(3 / (2 * math.sqrt(math.pi)), rel=1e-6)
    assert 2.5 < model.expected_maximum(127) < 2.6


def test_noisy_eye():
    eye = Eye(0.04, 0.05, 80.0, 0.0, 0.05, 0.0, 0.045, 0.005)
    assert model.noisy_eye(eye, [1, 1, 0], 1e-3) == pytest.approx(100 * (0.04 - 1e-3 / math.sqrt(math.pi)) / 0.05)


def one_pole_pulse(t, tau, period=model.PERIOD, edge=model.EDGE):
    # a ramp of one edge up at 0 and down at the period, through 1/(1 + s tau)
    def ramp(t):
        t = np.maximum(t, 0)
        inside = (t - tau * (1 - np.exp(-t / tau))) / edge
        after = 1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-t / tau)
        return np.where(t < edge, inside, after)
    return ramp(t) - ramp(t - period)


def test_prbs31_opening_of_one_pole():
    tau = model.PERIOD / 3
    chain = hand_chain(1 / (2 * math.pi * tau), 1e14)
    opening, swing = model.prbs31_opening(chain)
    assert swing == pytest.approx(3200, rel=1e-6)
    phases = np.linspace(0, model.PERIOD, 2001)
    cursors = 3200 * one_pole_pulse(phases[:, None] + model.PERIOD * np.arange(-2, 29), tau)
    expected = np.max(2 * cursors[:, 2] - np.abs(cursors).sum(axis=1))
    assert opening == pytest.approx(expected, rel=2e-3)
    assert opening / swing == pytest.approx(1 - 2 * math.exp(-3), abs=0.03)


def test_prbs7_eye_of_a_fast_and_a_slow_chain():
    fast, _ = model.prbs7_eye(hand_chain(5e9, 5e9))
    assert fast.percent == pytest.approx(100, abs=0.1)
    assert fast.swing == pytest.approx(10e-6 * 3200, rel=1e-3)
    slow, bits = model.prbs7_eye(hand_chain(150e6, 5e9))
    assert 20 < slow.percent < 80
    assert len(bits) == model.EYE_BITS


def test_raw_reader_known_answer():
    vectors = model.read_raw(results() / "rc_ac.raw", ["frequency", "v(n)"])
    frequency = vectors["frequency"].real
    # 1 A into 800 Ohm and 1 pF
    expected = 800 / (1 + 2j * math.pi * frequency * 800 * 1e-12)
    assert np.allclose(vectors["v(n)"], expected, rtol=1e-6)


def test_referred_density_known_answer():
    frequency, found = model.referred_density(results() / "rc_noise.raw", {"one": ["xone."], "four": ["xfour."]})
    assert np.allclose(found["one"], FOUR_KT / 1000, rtol=1e-4)
    assert np.allclose(found["four"], FOUR_KT / 4000, rtol=1e-4)
    assert list(frequency) == pytest.approx([1e6, 1e7, 1e8, 1e9])


def test_device_totals_leave_out_parts():
    vectors = model.read_raw(results() / "rc_noise.raw")
    assert sorted(model.device_totals(vectors)) == ["onoise_r.xfour.r1", "onoise_r.xone.r1"]


def garbled(tmp_path, name, old, new, count=1):
    text = (results() / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("7.979837991893818e+02", "nan"),
    ("7.979837991893818e+02", "7.9798x02"),
    ("6.386400172747179e+02,", "6.386400172747179e+02;"),
    ("No. Points: 4", "No. Points: 5"),
    ("No. Points: 4", "No. Points: four"),
    ("No. Variables: 2", "No. Variables: 3"),
    ("Values:", "Data:"),
])
def test_garbled_raw(tmp_path, old, new):
    with pytest.raises(ModelError):
        model.read_raw(garbled(tmp_path, "rc_ac.raw", old, new), ["v(n)"])


def test_truncated_raw(tmp_path):
    path = tmp_path / "rc_ac.raw"
    path.write_text((results() / "rc_ac.raw").read_text()[:-60])
    with pytest.raises(ModelError):
        model.read_raw(path)


def test_missing_block_result(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_raw(tmp_path / "core_pad.raw")
    with pytest.raises(ModelError, match="v\\(xcore.a\\)"):
        model.read_raw(results() / "rc_ac.raw", ["v(xcore.a)"])
    assert issubclass(ModelError, DilvexError)


def test_noise_group_not_found():
    with pytest.raises(ModelError, match="xsig.xmcg"):
        model.referred_density(results() / "rc_noise.raw", {"common_gate": ["xsig.xmcg"]})


def test_noise_sources_incomplete():
    frequency = np.array([1e3, 1e6])
    densities = {name: np.ones(2) for name in ("sink", "common_gate", "load", "gain_stage")}
    with pytest.raises(ModelError, match="follower"):
        model.noise_sources(frequency, densities)
    with pytest.raises(ModelError, match="load"):
        model.noise_sources(frequency, {**densities, "follower": np.ones(2), "load": np.array([1.0, -1.0])})


# a known core as nodes pad, a, gn, gp with b held, solved at each frequency

CORE = dict(g=8e-3, g_o=0.2e-3, g_pad=20e-6, c_pad=400e-15, g_rep=20e-6, c_rep=700e-15, r_l=1000.0, c_a=95e-15,
            c_m=14e-15, gm=8.5e-3, r_out=1200.0, c_out=165e-15)


def solve_core(frequency, injected, pad_extra=0.0, held=None):
    c = CORE
    s = 2j * math.pi * frequency
    y_out = 1 / c["r_out"] + s * (c["c_out"] + c["c_m"])
    y = np.array([
        [c["g_pad"] + s * c["c_pad"] + pad_extra + c["g"], -c["g_o"], 0, 0],
        [-c["g"], 1 / c["r_l"] + s * (c["c_a"] + c["c_m"]) + c["g_o"], -s * c["c_m"], 0],
        [0, c["gm"] / 2 - s * c["c_m"], y_out, 0],
        [0, -c["gm"] / 2, 0, y_out],
    ], dtype=complex)
    if held is not None:
        y[held, :] = 0
        y[held, held] = 1
    return np.linalg.solve(y, np.asarray(injected, dtype=complex))


def core_runs():
    names = ("pad", "node", "output", "pad_held", "replica_held")
    runs = {name: {"frequency": SWEEP.astype(complex)} for name in names}
    for k, f in enumerate(SWEEP):
        found = dict(pad=solve_core(f, [1, 0, 0, 0]), node=solve_core(f, [0, 1, 0, 0]),
                     output=solve_core(f, [0, 0, -1, 1]), pad_held=solve_core(f, [1, 0, 0, 0], held=1))
        for name, result in found.items():
            for index, vector in enumerate(("v(pad_in)", "v(xcore.a)", "v(gn)", "v(gp)")):
                runs[name].setdefault(vector, np.zeros(len(SWEEP), dtype=complex))[k] = result[index]
        s = 2j * math.pi * f
        runs["replica_held"].setdefault("v(pad_rep)", np.zeros(len(SWEEP), dtype=complex))[k] = \
            1 / (CORE["g_rep"] + s * CORE["c_rep"] + CORE["g"])
    return runs


def test_core_parameters_of_a_known_core():
    stage, node, gain = model.core_parameters(core_runs(), 1e6, 30e6)
    c = CORE
    assert stage.transconductance == pytest.approx(c["g"], rel=1e-3)
    assert stage.output_conductance == pytest.approx(c["g_o"], rel=1e-3)
    assert stage.pad_conductance == pytest.approx(c["g_pad"], rel=2e-2)
    assert stage.pad_capacitance == pytest.approx(c["c_pad"], rel=1e-3)
    assert stage.replica_capacitance == pytest.approx(c["c_rep"], rel=1e-3)
    assert node.resistance == pytest.approx(c["r_l"], rel=1e-3)
    assert node.miller == pytest.approx(c["c_m"], rel=1e-2)
    assert node.capacitance == pytest.approx(c["c_a"], rel=1e-2)
    assert gain.gain == pytest.approx(c["gm"] * c["r_out"], rel=1e-3)
    # from a, the gate-drain capacitance loads the output as if a were held
    assert gain.pole == pytest.approx(1 / (2 * math.pi * c["r_out"] * (c["c_out"] + c["c_m"])), rel=1e-2)
    assert gain.output_resistance == pytest.approx(c["r_out"], rel=1e-3)
    # a current into the outputs meets the Miller loop through a as well
    assert gain.output_capacitance > c["c_out"] + c["c_m"]


def test_chain_of_a_known_core_follows_it():
    stage, node, gain = model.core_parameters(core_runs(), 1e6, 30e6)
    fixture = model.Fixture()
    follower = model.Follower(0.83, 4.6e-3, 235e-15)
    chain = model.Model(stage, node, gain, follower, quiet_noise(), mismatch(), fixture)
    frequency = np.logspace(6, 9, 31)
    a_sf = model.chain(chain, frequency)["a_sf"]
    solved = []
    for f in frequency:
        s = 2j * math.pi * f
        series = fixture.photodiode_r + fixture.wire_r + s * fixture.wire_l
        source = 1 / (1 + s * fixture.photodiode_c * series)
        v = solve_core(f, [source, 0, 0, 0], pad_extra=s * fixture.photodiode_c * source + s * fixture.ring_pad_c)
        solved.append(v[3] - v[2])
    solved = np.array(solved) * a_sf
    assert np.allclose(np.abs(model.transimpedance(chain, frequency)), np.abs(solved), rtol=1e-2)


@pytest.mark.parametrize("run, vector", [("pad", "v(xcore.a)"), ("node", "v(xcore.a)"), ("output", "v(gn)"),
                                         ("replica_held", "v(pad_rep)")])
def test_garbled_core_result(run, vector):
    runs = core_runs()
    runs[run][vector] = -runs[run][vector]
    with pytest.raises(ModelError, match="garbled"):
        model.core_parameters(runs, 1e6, 30e6)


def test_swapped_outputs():
    runs = core_runs()
    output = runs["output"]
    output["v(gp)"], output["v(gn)"] = output["v(gn)"], output["v(gp)"]
    with pytest.raises(ModelError, match="garbled"):
        model.core_parameters(runs, 1e6, 30e6)


def test_missing_core_run():
    runs = core_runs()
    del runs["pad_held"]
    with pytest.raises(ModelError, match="pad_held"):
        model.core_parameters(runs, 1e6, 30e6)


def test_core_runs_on_different_grids():
    runs = core_runs()
    runs["node"] = {name: values[::2] for name, values in runs["node"].items()}
    with pytest.raises(ModelError, match="grid"):
        model.core_parameters(runs, 1e6, 30e6)


def test_follower_parameters():
    s = 2j * math.pi * SWEEP
    gain_run = {"frequency": SWEEP.astype(complex), "v(out)": 0.83 / (1 + s * 235e-15 / 4.6e-3)}
    output_run = {"frequency": SWEEP.astype(complex), "v(out)": 1 / (4.6e-3 + s * 235e-15)}
    follower = model.follower_parameters(gain_run, output_run, 1e6, 30e6)
    assert follower.gain == pytest.approx(0.83, rel=1e-4)
    assert follower.output_conductance == pytest.approx(4.6e-3, rel=1e-9)
    assert follower.output_capacitance == pytest.approx(235e-15, rel=1e-9)
    output_run["v(out)"] = np.full(SWEEP.shape, np.inf + 0j)
    with pytest.raises(ModelError):
        model.follower_parameters(gain_run, output_run, 1e6, 30e6)


def test_cell_devices():
    netlist = (".subckt cg_input vdd vss pad out vbcg vbsink\n"
               "XRL1 mid vdd vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=7.56 mult=1 m=1\n"
               "XMSINK1 pad vbsink src vss sky130_fd_pr__nfet_01v8 l=3 w=75 nf=30 ad='int((nf+1)/2) * W/nf * 0.29'\n"
               "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
               ".ends\n")
    devices = model.cell_devices(netlist, "cg_input")
    assert model.geometry(devices, "XMSINK1", "w", "l", "nf") == [75, 3, 30]
    assert model.geometry(devices, "xrl1", "w", "l") == [5.73, 7.56]
    with pytest.raises(ModelError):
        model.geometry(devices, "xrl2", "w")
    with pytest.raises(ModelError):
        model.cell_devices(netlist, "gain_stage")


def test_copied_cases_stay_readable(tmp_path):
    shutil.copy(results() / "rc_noise.raw", tmp_path)
    frequency, found = model.referred_density(tmp_path / "rc_noise.raw", {"all": ["xone.", "xfour."]})
    assert np.allclose(found["all"], FOUR_KT * 1.25e-3, rtol=1e-4)
