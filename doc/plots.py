"""Draws doc/ac.png and doc/eye.png from the last signoff run (make plots), or from a signoff sim folder."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff/dilvex/spec")
BIT = 2.5e-9
EYE_START = 337.5e-9


def ac(out, runs=RUNS):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "ss", "ff"):
        data = np.loadtxt(runs / "ac" / corner / "ac.txt")
        axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)
    axes.axhline(68, color="grey", linestyle=":", linewidth=1)
    axes.axvline(280e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 3e9)
    axes.set_ylim(50, 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("ac bench, extracted core")
    axes.legend()
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def eye(out, runs=RUNS):
    data = np.loadtxt(runs / "eye" / "tt" / "eye.txt")
    time, voltage = data[:, 0], data[:, 1] * 1000
    keep = time >= EYE_START
    time, voltage = time[keep], voltage[keep]
    phase = (time - EYE_START) % (2 * BIT)
    order = np.argsort(time)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    wrap = np.diff(phase[order]) < 0
    segments = np.split(np.arange(len(order)), np.nonzero(wrap)[0] + 1)
    for segment in segments:
        index = order[segment]
        axes.plot(phase[index] * 1e9, voltage[index], color="tab:blue", linewidth=0.4)
    axes.set_xlabel("time in two bits (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("eye bench at tt, PRBS7, 400 Mb/s, extracted core")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "doc")
    runs = Path(sys.argv[2]) if len(sys.argv) > 2 else RUNS
    ac(folder / "ac.png", runs)
    eye(folder / "eye.png", runs)
