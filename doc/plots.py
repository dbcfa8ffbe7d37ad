"""Draws the datasheet plots in doc/ from the last signoff run (make plots), or from a signoff sim folder."""
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff/dilvex/spec")
BIT = 2.5e-9
EYE_START = 337.5e-9
CORNERS = ("tt", "ss", "ff")
COLORS = ("tab:blue", "tab:orange", "tab:green")


def model(runs, corner):
    return json.loads((runs / "model" / corner / "model.json").read_text())


def ac(out, runs=RUNS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, color in zip(CORNERS, COLORS):
        data = np.loadtxt(runs / "ac" / corner / "ac.txt")
        axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), color=color, label=corner)
        curve = model(runs, corner)["transimpedance"]
        axes.semilogx(curve["frequency_hz"], 20 * np.log10(curve["model_ohm"]), color=color, linestyle="--",
                      linewidth=0.8, label=f"{corner}, model")
    axes.axhline(68, color="grey", linestyle=":", linewidth=1)
    axes.axvline(280e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 3e9)
    axes.set_ylim(50, 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("ac bench, extracted core; model bench dashed", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def folded(axes, path, title):
    data = np.loadtxt(path)
    time, voltage = data[:, 0], data[:, 1] * 1000
    keep = time >= EYE_START
    time, voltage = time[keep], voltage[keep]
    phase = (time - EYE_START) % (2 * BIT)
    wrap = np.diff(phase) < 0
    for segment in np.split(np.arange(len(time)), np.nonzero(wrap)[0] + 1):
        axes.plot(phase[segment] * 1e9, voltage[segment], color="tab:blue", linewidth=0.4)
    axes.set_xlabel("time in two bits (ns)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)


def eye(out, runs=RUNS):
    figure, (clean, noisy) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    folded(clean, runs / "eye" / "tt" / "eye.txt", "eye bench, noiseless")
    folded(noisy, runs / "eye_noise" / "tt" / "eye_noise.txt", "eye_noise bench, noise injected")
    clean.set_ylabel("outp - outn (mV)")
    figure.suptitle("PRBS7, 400 Mb/s, 10 uA pp, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def noise(out, runs=RUNS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, color in zip(CORNERS, COLORS):
        data = np.loadtxt(runs / "noise" / corner / "noise.txt")
        axes.loglog(data[:, 0], data[:, 1] * 1e12, color=color, label=corner)
        curve = model(runs, corner)["input_noise_density"]
        axes.loglog(curve["frequency_hz"], np.array(curve["model_a_rthz"]) * 1e12, color=color, linestyle="--",
                    linewidth=0.8, label=f"{corner}, model")
    axes.set_xlim(1e3, 4e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_title("noise bench, output over 10 MHz transimpedance; model dashed", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def trim(out, runs=RUNS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(runs / "range" / corner / "range.txt")
        axes.plot(data[:, 0], data[:, 1], marker=".", label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output offset shift (mV)")
    axes.set_title("range bench, no mismatch, extracted core")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ber(out, runs=RUNS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, color in zip(CORNERS, COLORS):
        estimate = model(runs, corner)["ber_estimate"]
        axes.semilogy(estimate["amplitude_ua_pp"], estimate["ber"], color=color, label=corner)
    axes.axhline(1e-12, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("input amplitude (uA peak to peak)")
    axes.set_ylabel("bit error ratio")
    axes.set_title("model bench estimate, PRBS31, noise to 400 MHz", fontsize=9)
    axes.legend()
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def printed(path, name):
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise SystemExit(f"{path} prints no {name}")


def wake(out, runs=RUNS):
    folder = runs / "wake" / "tt"
    data = np.loadtxt(folder / "wake.txt", skiprows=1)
    time, output, enable = data[:, 0] * 1e6, data[:, 1] * 1000, data[:, 2]
    threshold = printed(folder / "post.log", "threshold_mv")
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100)
    for axes in (whole, zoom):
        axes.plot(time, output, color="tab:blue", linewidth=0.5, label="outp - outn")
        axes.plot(time, enable * 20, color="tab:orange", linewidth=0.8, label="enable (20 mV/V)")
        axes.axhline(threshold, color="grey", linestyle=":", linewidth=1, label="held threshold")
        axes.set_ylabel("mV")
        axes.set_ylim(-20, 120)
        axes.grid(True, linewidth=0.3)
    whole.set_title("wake bench, tt, extracted core: acquisition, sleep, wake, glitch, light before a wake",
                    fontsize=8)
    whole.legend(fontsize=7, loc="upper right")
    zoom.set_xlim(1.09, 1.30)
    zoom.set_xlabel("time (us)")
    zoom.set_title("first wake: data from 20 ns after enable rises", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "doc")
    runs = Path(sys.argv[2]) if len(sys.argv) > 2 else RUNS
    ac(folder / "ac.png", runs)
    eye(folder / "eye.png", runs)
    noise(folder / "noise.png", runs)
    trim(folder / "trim.png", runs)
    ber(folder / "ber.png", runs)
    wake(folder / "wake.png", runs)
