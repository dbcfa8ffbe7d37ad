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
    chain.mismatch = mismatch(load_drop=0.6, load_sigma=0.003)
    assert model.offset_sigma(chain) == pytest.approx(math.sqrt(2) * 0.6 * 0.003 * 3.2, rel=1e-9)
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


# supply paths on a chain whose poles are all far, so that A_d A_sf is 3.2 and R_out A_sf is 960 Ohm

SUPPLY_GRID = np.logspace(6, math.log10(300e6), 51)


def flat(level):
    return np.full(SUPPLY_GRID.shape, level, dtype=complex)


def gain_ripple(imbalance=0.0, **levels):
    fields = dict(gain=0.0, output_imbalance=0.0, input_imbalance=0.0, drain=0.0, correction=0.0,
                  correction_current=0.0, correction_slope=0.0)
    fields.update(levels)
    arrays = {name: flat(fields[name]) if np.isscalar(fields[name]) else fields[name]
              for name in ("output_imbalance", "input_imbalance", "drain", "correction")}
    return model.GainRipple(imbalance, fields["gain"], correction_current=fields["correction_current"],
                            correction_slope=fields["correction_slope"], **arrays)


def supply_chain(pad=0.0, load=0.0, zero=None, plus=None, minus=None, dac_plus=0.0, dac_minus=0.0, **values):
    chain = hand_chain(1e14, 1e14)
    chain.mismatch = mismatch(**values)
    points = {0: zero or gain_ripple(), 15: plus or gain_ripple(-0.075), -15: minus or gain_ripple(0.075)}
    chain.supply = model.Supply(SUPPLY_GRID, model.InputRipple(flat(pad), flat(load)), points,
                                model.TrimDac(56e-6, flat(dac_plus), flat(dac_minus)))
    return chain


def test_pad_path_known_answer():
    # 0.3 pF on pad_in against 0.2 pF on pad_rep, 10 mV/V on the pads: -j w 100 fF 10 mV R_L A_d A_sf
    chain = supply_chain(pad=0.01)
    chain.input = model.InputStage(10e-3, 0.0, 0.0, 300e-15, 0.0, 200e-15)
    nominal, _ = model.supply_paths(chain, model.TRIMMED)
    k = int(np.argmin(abs(SUPPLY_GRID - 10e6)))
    w = 2 * math.pi * SUPPLY_GRID[k]
    expected = -1j * w * 100e-15 * 0.01 * 1000 * 3.2 / (1 + 1j * w * 200e-15 / 10e-3)
    assert nominal["pad"][k] == pytest.approx(expected, rel=1e-3)
    assert nominal["pad"][k].imag < 0
    assert list(nominal) == ["pad"]


def test_full_scale_paths():
    # K at full scale times the outputs' imbalance, less the DAC's own ripple current through R_out A_sf
    chain = supply_chain(plus=gain_ripple(-0.075, output_imbalance=0.1),
                         minus=gain_ripple(0.075, output_imbalance=0.12), dac_plus=2e-6, dac_minus=-2e-6)
    nominal, _ = model.supply_paths(chain, 15)
    assert nominal["full scale"][0] == pytest.approx(-7.5e-3, rel=1e-6)
    assert nominal["dac"][0] == pytest.approx(-1.92e-3, rel=1e-6)
    assert model.supply_nominal(chain, 15) == pytest.approx(9.42e-3, rel=1e-6)
    assert model.supply_nominal(chain, -15) == pytest.approx(10.92e-3, rel=1e-6)
    assert model.supply_nominal(chain, model.TRIMMED) == 0


def test_nominal_picks_the_worst_frequency():
    peaked = flat(0.05)
    peaked[20] = 0.2
    chain = supply_chain(plus=gain_ripple(-0.075, output_imbalance=peaked))
    assert model.supply_nominal(chain, 15) == pytest.approx(0.015, rel=1e-6)


def mismatch_chain(**levels):
    # T 0.5/V, K 0.1/V and A 4 at every point; one sigma of each term as given
    point = dict(gain=4.0, input_imbalance=0.5, output_imbalance=0.1, **levels)
    return supply_chain(zero=gain_ripple(0.0, **point), plus=gain_ripple(-0.075, **point),
                        minus=gain_ripple(0.075, **point), load=-0.1, dac_plus=2e-6, dac_minus=-2e-6,
                        pair_vth_sigma=1e-3, load_sigma=0.002, load_drop=0.6, sink_transconductance=1e-3,
                        sink_vth_sigma=0.2e-3, sink_current=0.3e-3, degeneration=1000.0, degeneration_sigma=1e-3,
                        drain_sigma=0.005, drain_resistance=1500.0, drain_drop=0.3, correction_vth_sigma=1e-3)


def test_mismatch_terms_known_answer():
    chain = mismatch_chain(drain=0.2, correction=0.5, correction_current=-2e-4, correction_slope=-4e-3)
    _, terms = model.supply_paths(chain, 15)
    root2 = math.sqrt(2)
    # per volt of a - b: T + K A = 0.9
    assert terms["pair"][0] == pytest.approx(root2 * 1e-3 * 0.9, rel=1e-4)
    # R_L: its drop through T + K A, and its own ripple through A_d A_sf
    assert terms["load"][0] == pytest.approx(root2 * 0.002 * (-0.6 * 0.9 - 0.1 * 3.2), rel=1e-4)
    assert terms["sink"][0] == pytest.approx(root2 * 1e-3 * 1000 * math.hypot(0.2e-3, 0.3e-3) * 0.9, rel=1e-4)
    assert terms["drain"][0] == pytest.approx(root2 * 0.005 / 1500 * (0.3 * 1200 * 0.1 + 0.2 * 960), rel=1e-4)
    assert terms["correction"][0] == pytest.approx(root2 * 1e-3 * (-2e-4 * 1200 * 0.1 - 4e-3 * 0.5 * 960), rel=1e-4)
    assert list(terms) == list(model.SUPPLY_TERMS)


def test_trim_leaves_the_dac_ripple_for_the_imbalance():
    # at the trimmed code K gives way to the DAC's own ripple per volt of its shift: 2 uA 960 Ohm/-75 mV
    chain = mismatch_chain()
    _, terms = model.supply_paths(chain, model.TRIMMED)
    assert terms["pair"][0] == pytest.approx(math.sqrt(2) * 1e-3 * (0.5 - 0.0256 * 4), rel=1e-4)
    assert model.supply_sigma(chain, model.TRIMMED)[0] < model.supply_sigma(chain, 15)[0]


def expected_absolute_maximum(count):
    # E[max of count |normals|] = integral of 1 - erf(x/sqrt 2)^count from 0
    x = np.linspace(0, 12, 24001)
    erf = np.array([math.erf(value / math.sqrt(2)) for value in x])
    return float(np.trapezoid(1 - erf ** count, x))


def test_worst_of_twenty_mismatch_alone():
    chain = supply_chain(zero=gain_ripple(0.0, input_imbalance=0.5), plus=gain_ripple(-0.075, input_imbalance=0.5),
                         minus=gain_ripple(0.075, input_imbalance=0.5), pair_vth_sigma=1e-3)
    term = math.sqrt(2) * 1e-3 * 0.5
    assert model.supply_worst(chain) == pytest.approx(term * expected_absolute_maximum(20), rel=0.02)
    assert model.supply_draws(chain, count=20, sets=50).shape == (50, 20)


@pytest.mark.parametrize("plus, minus", [(0.1, -0.2), (-0.2, 0.1)])
def test_worst_of_twenty_takes_the_worse_end(plus, minus):
    # 7.5 and 15 mV/V at the two ends: each draw's worst is 15 mV/V against the small term's draw
    point = dict(input_imbalance=0.5)
    chain = supply_chain(zero=gain_ripple(0.0, **point), plus=gain_ripple(-0.075, output_imbalance=plus, **point),
                         minus=gain_ripple(0.075, output_imbalance=minus, **point), pair_vth_sigma=1e-4)
    term = math.sqrt(2) * 1e-4 * 0.5
    assert model.supply_worst(chain) == pytest.approx(0.015 + term * model.expected_maximum(20), rel=2e-3)
    code, _, nominal, sigma = model.supply_breakdown(chain)
    assert code == (15 if plus < 0 else -15)
    assert nominal["full scale"] == pytest.approx(0.015, rel=1e-6)
    assert sigma["pair"] == pytest.approx(term, rel=1e-6)


@pytest.mark.parametrize("plus, minus", [((0.1, 0.5), (-0.2, 0.3)), ((-0.2, 0.3), (0.1, 0.5))])
def test_supply_figures_take_the_worse_end(plus, minus):
    # K and T at each end: 7.5 against 15 mV/V nominal, sigma from T 0.5 against 0.3
    zero = gain_ripple(0.0, input_imbalance=0.4)
    chain = supply_chain(pad=0.0, zero=zero, pair_vth_sigma=1e-3,
                         plus=gain_ripple(-0.075, output_imbalance=plus[0], input_imbalance=plus[1]),
                         minus=gain_ripple(0.075, output_imbalance=minus[0], input_imbalance=minus[1]))
    figures = model.supply_figures(chain)
    assert figures["systematic"] == 0
    assert figures["full_scale"] == pytest.approx(0.015, rel=1e-6)
    assert figures["sigma"] == pytest.approx(math.sqrt(2) * 1e-3 * 0.5, rel=1e-6)
    assert figures["worst"] > figures["full_scale"]


def test_supply_paths_need_supply_runs():
    chain = hand_chain(1e9, 1e9)
    with pytest.raises(ModelError, match="supply"):
        model.supply_paths(chain, 15)
    with pytest.raises(ModelError, match="code 7"):
        model.supply_paths(supply_chain(), 7)


# supply runs of a known core: outp - outn = 0.05 + K (gp - gn - its point's level) + T (a - b), per volt

SUPPLY_K, SUPPLY_T, SUPPLY_A = 0.06, 0.9, 3.8


def op_point(gp_gn, a_b, **more):
    vectors = {"v(gp)": 1.4 + gp_gn / 2, "v(gn)": 1.4 - gp_gn / 2, "v(xcore.a)": 1.05 + a_b / 2,
               "v(xcore.b)": 1.05 - a_b / 2, **more}
    return {name: np.array([level]) for name, level in vectors.items()}


def ac_run(output, **more):
    return {"frequency": SUPPLY_GRID.astype(complex), "v(outp)": flat(output / 2), "v(outn)": flat(-output / 2),
            **{name: flat(level) for name, level in more.items()}}


def supply_block_runs():
    probe = dict(probe_id=-6e-6, probe_gm=1e-4, probe_shifted_id=-5.9e-6, probe_shifted_gm=0.98e-4)
    base = {"v(pad_in)": 0.005, "v(xcore.a)": 0.3, "v(xcore.vload)": 0.4, "v(gp)": 0.9, "v(gn)": 0.8,
            "v(correction_gate)": 1.3}
    runs = {}
    for name, level in (("zero", 0.0), ("plus", -0.075), ("minus", 0.075)):
        output = 0.05 + SUPPLY_K * level
        # 5 mV between the outputs, 2 mV between a and b with the outputs following
        inputs = (SUPPLY_T + SUPPLY_K * SUPPLY_A) * 2e-3
        runs[name] = {
            "base": (op_point(level, 0.0, **probe), ac_run(output, **base)),
            "output_plus": (op_point(level + 5e-3, 0.0), ac_run(output + SUPPLY_K * 5e-3)),
            "output_minus": (op_point(level - 5e-3, 0.0), ac_run(output - SUPPLY_K * 5e-3)),
            "input_plus": (op_point(level + SUPPLY_A * 2e-3, 2e-3), ac_run(output + inputs)),
            "input_minus": (op_point(level - SUPPLY_A * 2e-3, -2e-3), ac_run(output - inputs)),
        }
    dac = {"plus": ({"i(vinjp)": np.array([-56e-6]), "i(vinjn)": np.array([0.0])},
                    {"frequency": SUPPLY_GRID.astype(complex), "i(vinjp)": flat(-2e-6), "i(vinjn)": flat(0.0)}),
           "minus": ({"i(vinjp)": np.array([0.0]), "i(vinjn)": np.array([-56e-6])},
                     {"frequency": SUPPLY_GRID.astype(complex), "i(vinjp)": flat(0.0), "i(vinjn)": flat(-2.1e-6)})}
    return runs, dac


def test_supply_parameters_of_known_runs():
    supply = model.supply_parameters(*supply_block_runs(), 1e-3, 2)
    for code, level in ((0, 0.0), (15, -0.075), (-15, 0.075)):
        point = supply.points[code]
        assert point.imbalance == pytest.approx(level, abs=1e-12)
        assert point.gain == pytest.approx(SUPPLY_A, rel=1e-9)
        assert np.allclose(point.output_imbalance, SUPPLY_K, rtol=1e-9)
        assert np.allclose(point.input_imbalance, SUPPLY_T, rtol=1e-9)
        assert np.allclose(point.drain, 0.15) and np.allclose(point.correction, -0.3)
        # two devices a side, 0.1 uA and 2 uS less for 1 mV more of gate
        assert point.correction_current == pytest.approx(-2e-4, rel=1e-9)
        assert point.correction_slope == pytest.approx(-4e-3, rel=1e-9)
    assert np.allclose(supply.input.pad, 0.005) and np.allclose(supply.input.load, -0.1)
    assert supply.dac.full_scale == pytest.approx(56e-6)
    assert np.allclose(supply.dac.plus, 2e-6) and np.allclose(supply.dac.minus, -2.1e-6)
    assert np.allclose(supply.frequency, SUPPLY_GRID)


def exchange(vectors, one, other):
    vectors[one], vectors[other] = vectors[other], vectors[one]


@pytest.mark.parametrize("garble", [
    lambda runs, dac: exchange(runs["zero"], "output_plus", "output_minus"),
    lambda runs, dac: exchange(runs["plus"], "input_plus", "input_minus"),
    lambda runs, dac: exchange(runs["zero"]["input_plus"][0], "v(gp)", "v(gn)"),
    lambda runs, dac: exchange(runs, "plus", "minus"),
    lambda runs, dac: exchange(dac, "plus", "minus"),
    lambda runs, dac: runs["minus"]["base"][0].update(probe_shifted_id=np.array([-6.1e-6])),
], ids=["outputs", "inputs", "gain", "ends", "dac", "probe"])
def test_garbled_supply_runs(garble):
    runs, dac = supply_block_runs()
    garble(runs, dac)
    with pytest.raises(ModelError, match="garbled"):
        model.supply_parameters(runs, dac, 1e-3, 2)


@pytest.mark.parametrize("remove, message", [
    (lambda runs, dac: runs["plus"].pop("input_minus"), "input_minus"),
    (lambda runs, dac: runs.pop("minus"), "minus point"),
    (lambda runs, dac: runs["zero"]["base"][1].pop("v(correction_gate)"), "v\\(correction_gate\\)"),
    (lambda runs, dac: runs["zero"]["base"][0].pop("probe_gm"), "probe_gm"),
    (lambda runs, dac: dac.pop("plus"), "DAC"),
    (lambda runs, dac: dac["minus"][1].pop("i(vinjn)"), "i\\(vinjn\\)"),
])
def test_missing_supply_runs(remove, message):
    runs, dac = supply_block_runs()
    remove(runs, dac)
    with pytest.raises(ModelError, match=message):
        model.supply_parameters(runs, dac, 1e-3, 2)


def test_supply_runs_on_different_grids():
    runs, dac = supply_block_runs()
    dac["plus"][1]["frequency"] = dac["plus"][1]["frequency"] * 1.01
    with pytest.raises(ModelError, match="grid"):
        model.supply_parameters(runs, dac, 1e-3, 2)
