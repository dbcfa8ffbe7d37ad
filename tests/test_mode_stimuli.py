import importlib.util
import re
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dilvex.errors import DilvexError
from dilvex.prbs import prbs7
from dilvex.wake import enable_edges

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
DELAY = 20e-9


def load_stimuli():
    specification = importlib.util.spec_from_file_location("stimuli", ROOT / "benches" / "stimuli.py")
    stimuli = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(stimuli)
    return stimuli


STIMULI = load_stimuli()


def sources(text):
    """Each PWL source of an include as its name and (time, value) points, with vdd and wake_delay put in."""
    found = {}
    for name, body in re.findall(r"^(\w+) \S+ \S+ PWL\((.*?)\)", text, re.M | re.S):
        values = []
        for token in body.replace("+", " ").split():
            expression = token.strip("{}").replace("vdd", repr(SUPPLY)).replace("wake_delay", repr(DELAY))
            assert re.fullmatch(r"[0-9.e+\-]+", expression), token
            values.append(eval(expression))
        found[name] = np.array(values).reshape(-1, 2).T
    return found


def write(tmp_path, writer, name):
    path = tmp_path / name
    writer(path)
    return sources(path.read_text())


def mode(tmp_path, events, name):
    return write(tmp_path, lambda path: STIMULI.write_mode(path, name, *events), name)


def light_at(points, times):
    return np.interp(times, *points)


def bits_at(points, start, count):
    times = start + (np.arange(count) + 0.5) * STIMULI.MODE_PERIOD
    values = light_at(points, times) / STIMULI.MODE_HIGH
    assert set(np.round(values, 12)) <= {0.0, 1.0}
    return [int(round(value)) for value in values]


def test_wake_stimulus(tmp_path):
    found = mode(tmp_path, STIMULI.wake_events(), "wake.inc")
    light = found["iph"]
    assert bits_at(light, STIMULI.MODE_START, 64) == prbs7(0x7F, 64)
    wake_data = STIMULI.WAKE_AT + STIMULI.WAKE_DELAY
    assert bits_at(light, wake_data, 64) == prbs7(STIMULI.BURST_SEED, 64)
    second_data = STIMULI.SECOND_WAKE_AT + STIMULI.WAKE_DELAY
    assert bits_at(light, second_data, 64) == prbs7(STIMULI.BURST_SEED, 64)
    # dark asleep before each wake, the light on from 100 ns before the second
    assert light_at(light, np.linspace(200e-9, wake_data - 1e-12, 500)).max() == 0
    lead = STIMULI.SECOND_WAKE_AT - STIMULI.LIGHT_LEAD
    assert light_at(light, np.linspace(STIMULI.SECOND_SLEEP_AT, lead - 1e-12, 500)).max() == 0
    assert light_at(light, lead + (np.arange(48) + 0.5) * STIMULI.MODE_PERIOD).max() == pytest.approx(STIMULI.MODE_HIGH)

    time, enable = found["venable"]
    edges = enable_edges(time, enable)
    half = STIMULI.ENABLE_EDGE / 2
    np.testing.assert_allclose(edges.rising, np.array([STIMULI.WAKE_AT, STIMULI.GLITCH_AT + 1e-9, STIMULI.SECOND_WAKE_AT]) + half, atol=1e-15)
    np.testing.assert_allclose(edges.falling, np.array([STIMULI.SLEEP_AT, STIMULI.GLITCH_AT, STIMULI.SECOND_SLEEP_AT]) + half, atol=1e-15)
    assert enable.max() == SUPPLY and enable.min() == 0


def test_first_wake_follows_the_delay(tmp_path):
    path = tmp_path / "wake.inc"
    STIMULI.write_mode(path, "wake", *STIMULI.wake_events())
    assert "{1.12e-06-wake_delay} 0" in path.read_text()


def test_burst_stimulus(tmp_path):
    found = mode(tmp_path, STIMULI.burst_events(), "burst.inc")
    assert bits_at(found["iph"], STIMULI.MODE_START, 64) == prbs7(0x7F, 64)
    edges = enable_edges(*found["venable"])
    assert len(edges.rising) == STIMULI.BURST_COUNT
    for number, rising in enumerate(edges.rising):
        wake = STIMULI.WAKE_AT + number * STIMULI.BURST_PERIOD
        assert rising == pytest.approx(wake + STIMULI.ENABLE_EDGE / 2, abs=1e-15)
        assert edges.falling[number + 1] - rising == pytest.approx(STIMULI.BURST_AWAKE, abs=1e-15)
        assert bits_at(found["iph"], wake + STIMULI.WAKE_DELAY, 32) == prbs7(STIMULI.BURST_SEED, 32)
        assert light_at(found["iph"], np.linspace(wake - 890e-9, wake + STIMULI.WAKE_DELAY - 1e-12, 500)).max() == 0


def test_sleep_stimulus(tmp_path):
    found = mode(tmp_path, (None, STIMULI.sleep_events()), "sleep.inc")
    assert "iph" not in found
    edges = enable_edges(*found["venable"])
    assert len(edges.rising) == STIMULI.DUTY_PERIODS
    assert np.diff(edges.rising) == pytest.approx([STIMULI.BURST_PERIOD] * (STIMULI.DUTY_PERIODS - 1), abs=1e-15)


@pytest.mark.parametrize("changes", [[(1e-6, 1)], [(1e-6, 0), (0.5e-6, 1)], [(1e-6, 0), (1e-6 + 1e-12, 1)]])
def test_bad_enable_changes_fail(changes):
    with pytest.raises(DilvexError):
        STIMULI.enable_source(changes)


@pytest.mark.parametrize("time", [20.1e-9, 1e-9])
def test_off_grid_fails(time):
    with pytest.raises(DilvexError):
        STIMULI.placed([(time, [1, 0])])


def test_overlapping_segments_fail():
    with pytest.raises(DilvexError):
        STIMULI.placed([(20e-9, [1] * 10), (40e-9, [1])])


def post_options(bench):
    configuration = tomllib.loads((ROOT / "signoff" / "dilvex.toml").read_text())
    (entry,) = [each for each in configuration["bench"] if each["name"] == bench]
    words = shlex.split(entry["post"])
    options = {}
    for index, word in enumerate(words):
        if word.startswith("--"):
            options.setdefault(word, []).append(words[index + 1:index + 4])
    return options


def stop(bench):
    (line,) = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines() if line.startswith("tran ")]
    value = line.split()[2]
    return float(value.replace("u", "e-6"))


def test_wake_options_match_the_stimulus():
    options = post_options("wake")
    assert float(options["--start"][0][0]) == STIMULI.MODE_START
    assert float(options["--wake-burst"][0][0]) == pytest.approx(STIMULI.WAKE_AT + STIMULI.WAKE_DELAY)
    assert float(options["--light-burst"][0][0]) == pytest.approx(STIMULI.SECOND_WAKE_AT + STIMULI.WAKE_DELAY)
    first, last = map(float, options["--reference"][0][:2])
    assert STIMULI.MODE_START + 64 * STIMULI.MODE_PERIOD < first < last < STIMULI.SLEEP_AT
    assert stop("wake") >= STIMULI.SECOND_WAKE_AT + STIMULI.WAKE_DELAY + 65 * STIMULI.MODE_PERIOD


def test_burst_options_match_the_stimulus():
    options = post_options("burst")
    first, count, every = map(float, options["--bursts"][0])
    assert first == pytest.approx(STIMULI.WAKE_AT + STIMULI.WAKE_DELAY)
    assert count == STIMULI.BURST_COUNT and every == STIMULI.BURST_PERIOD
    last = first + (count - 1) * every + 33 * STIMULI.MODE_PERIOD
    assert stop("burst") >= last


def test_sleep_options_match_the_stimulus():
    options = post_options("sleep")
    asleep = list(map(float, options["--asleep"][0][:2]))
    duty = list(map(float, options["--duty"][0][:2]))
    assert STIMULI.SLEEP_AT + 1e-6 <= asleep[0] < asleep[1] < STIMULI.SLEEP_STOP_AT
    # whole periods, from the middle of a sleep
    periods = (duty[1] - duty[0]) / STIMULI.BURST_PERIOD
    assert periods == pytest.approx(round(periods)) and round(periods) >= 3
    assert duty[0] > STIMULI.SLEEP_STOP_AT and duty[1] <= stop("sleep")
