import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from dilvex.eye import eye_opening, read_wrdata  # noqa: E402
from dilvex.noise_source import read_noise_table, shaped_tones, write_source  # noqa: E402
from dilvex.prbs import prbs7  # noqa: E402
from macro import BenchError, run  # noqa: E402
from session import FATAL  # noqa: E402

# the eye bench's pattern, run and measured window
PERIOD = 2.5e-9
EYE_START = 337.5e-9
EYE_BITS = 254
PATTERN = 127 * PERIOD
STIMULUS = ROOT / "build" / "stim" / "eye.inc"

# noise: one periodic record of 1 us, so its lowest bin is 1 MHz; 400 MHz as the noise bench
RECORD = 1e-6
STEP = 10e-12
BAND = (1e6, 400e6)
SEED = 20240

# resampling of the run for the window figures
GRID = 10e-12

FIXTURE = """
vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=0
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f
"""

BINS = round((BAND[1] - BAND[0]) * RECORD) + 1

# the record's bins first, so that their plots are ac1 and noise1; after each noise the
# integrated plot is the current one
NOISE_CONTROL = f"""
.control
set num_threads=1
ac lin {BINS} {BAND[0]:g} {BAND[1]:g}
let z = v(outp)-v(outn)
noise v(outp,outn) iph lin {BINS} {BAND[0]:g} {BAND[1]:g}
setplot noise1
let zre = real(ac1.z)
let zim = imag(ac1.z)
set wr_singlescale
set wr_vecnames
wrdata noise_table.txt onoise_spectrum zre zim
noise v(outp,outn) iph dec 40 1e3 400e6
echo "total_v = $&onoise_total"
noise v(outp,outn) iph dec 40 1e3 {BAND[0]:g}
echo "below_v = $&onoise_total"
noise v(outp,outn) iph dec 40 {BAND[1]:g} 4e9
echo "above_v = $&onoise_total"
.endc
"""

TRAN_CONTROL = """
.control
set num_threads=1
save outp outn i(vmeter)
* 50 ps steps keep the noisy eye within 0.01% of a 20 ps run
tran 5p 980n 0 50p
set wr_singlescale
wrdata eye_noise.txt v(outp)-v(outn) i(vmeter)
.endc
"""


def deck(folder, title, body):
    path = Path(folder) / f"{title}.sp"
    path.write_text(
        f"eye_noise: {title}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'spice' / 'dilvex.spice'}\n"
        f".include {ROOT / 'benches' / 'fixture.spice'}\n"
        f"{FIXTURE}{body}.end\n")
    return path


def simulate(folder, path):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=os.environ.copy())
    text = log.read_text()
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if result.returncode or bad:
        reason = bad[0] if bad else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {path.name}: {reason}")
    return text


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"ngspice printed {found[-1]!r} for {name}") from None


def even(time, value, first, last):
    grid = first + GRID * np.arange(round((last - first) / GRID) + 1)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise BenchError(f"run covers {time[0]:.6g} to {time[-1]:.6g} s, not {first:.6g} to {last:.6g} s")
    return grid, np.interp(grid, time, value)


def rms(value):
    return float(np.sqrt(np.mean(np.square(value))))


def main(folder):
    if not STIMULUS.is_file():
        raise BenchError(f"{STIMULUS} is missing; make stimuli writes it")

    noise_text = simulate(folder, deck(folder, "noise", "iph vpd pd dc 0 ac 1\n" + NOISE_CONTROL))
    table = read_noise_table(Path(folder) / "noise_table.txt")
    tones = shaped_tones(table.frequency, table.input_density, RECORD, *BAND, SEED)
    output_tones = tones.through(table.transimpedance_at(tones.frequency))
    tz10 = abs(table.transimpedance_at([10e6])[0])

    # a PWL source would put a breakpoint on every point and multiply the run's time steps
    source = Path(folder) / "noise_current.txt"
    write_source(source, *tones.series(RECORD, STEP))
    injected = (f".include {STIMULUS}\n"
                "anoise %id([vpd meter]) noise_current\n"
                "vmeter meter pd 0\n"
                f".model noise_current filesource (file=\"{source}\" amploffset=[0] amplscale=[1] "
                "timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")
    simulate(folder, deck(folder, "eye", injected + TRAN_CONTROL))

    result = Path(folder) / "eye_noise.txt"
    time, voltage = read_wrdata(result, 2)
    _, current = read_wrdata(result, 3)
    eye = eye_opening(time, voltage, PERIOD, EYE_START, prbs7(0x7F, EYE_BITS))

    # noise at the output: the pattern repeats after 127 bits, so the two measured periods differ by it alone
    end = EYE_START + EYE_BITS * PERIOD
    grid, first = even(time, voltage, EYE_START, EYE_START + PATTERN)
    _, second = even(time, voltage, EYE_START + PATTERN, end)
    difference = second - first
    linear = output_tones.at(grid + PATTERN) - output_tones.at(grid)
    window, metered = even(time, current, EYE_START, end)

    # the same eye with the linear response to the injected current taken out
    cleaned = eye_opening(time, voltage - output_tones.at(time), PERIOD, EYE_START, prbs7(0x7F, EYE_BITS))

    total, below, above = (echoed(noise_text, name) for name in ("total_v", "below_v", "above_v"))
    print(f"band {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz: {tones.frequency.size} bins of "
          f"{1 / RECORD / 1e6:g} MHz, phases from seed {SEED}, source step {STEP * 1e12:g} ps")
    print(f"left out at the output: {1e3 * below:.4g} mV rms from 1 kHz to the band, "
          f"{1e3 * above:.4g} mV rms from 400 MHz to 4 GHz")
    print(f"eye_noisy_estimate_pct = {eye.percent:.6g}")
    print(f"opening_noisy_estimate_mv = {1e3 * eye.opening:.6g}")
    print(f"swing_noisy_estimate_mv = {1e3 * eye.swing:.6g}")
    print(f"eye_noise_removed_estimate_pct = {cleaned.percent:.6g}")
    print(f"band_low_mhz = {BAND[0] / 1e6:g}")
    print(f"band_high_mhz = {BAND[1] / 1e6:g}")
    # as the noise bench: 1 kHz to 400 MHz, referred by the 10 MHz transimpedance
    print(f"noise_in_rms_na = {1e9 * total / tz10:.6g}")
    print(f"noise_out_rms_mv = {1e3 * total:.6g}")
    print(f"noise_in_band_rms_na = {1e9 * output_tones.rms / tz10:.6g}")
    print(f"noise_out_band_rms_mv = {1e3 * output_tones.rms:.6g}")
    print(f"noise_out_below_band_mv = {1e3 * below:.6g}")
    print(f"noise_out_above_band_mv = {1e3 * above:.6g}")
    print(f"injected_rms_estimate_na = {1e9 * tones.rms:.6g}")
    print(f"injected_window_rms_estimate_na = {1e9 * rms(metered):.6g}")
    print(f"injected_window_expected_estimate_na = {1e9 * rms(tones.at(window)):.6g}")
    print(f"out_rms_estimate_mv = {1e3 * rms(difference) / math.sqrt(2):.6g}")
    print(f"out_rms_linear_estimate_mv = {1e3 * rms(linear) / math.sqrt(2):.6g}")


run(main)
