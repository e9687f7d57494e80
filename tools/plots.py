#!/usr/bin/env python3
# Draws the settling run and the tuning curves near 4.0 GHz from a loop bench's traces
# (build/signoff/.../loop_traces.npz) into doc/. The PNGs in doc/ are written by this script.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc"


def framed(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.set_title(title)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def finish(figure, axis, name):
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / name)


def settling(traces, corner):
    figure, axis = framed(f"Settling run, loop bench, {corner}, schematic", "time (us)", "FB minus REF edge (ps)")
    axis.plot(traces["settle_time"] * 1e6, traces["settle_error"] * 1e12, ".", markersize=2,
              label="transistor PFD, pump and filter, fitted oscillator")
    axis.plot(traces["model_time"] * 1e6, traces["model_error"] * 1e12, "-", linewidth=1, label="linear model")
    finish(figure, axis, "loop_settling.png")


def tuning(traces, corner):
    figure, axis = framed(f"Bands nearest 4.0 GHz, loop bench, {corner}, schematic", "VCTRL (V)", "frequency (GHz)")
    for code, volts, freqs in zip(traces["band_codes"], traces["band_vctrl"], traces["band_freq"]):
        style = "-o" if code == traces["lock_band"] else "--o"
        axis.plot(volts, freqs / 1e9, style, markersize=3, label=f"band {code}")
    axis.axhline(4.0, color="grey", linewidth=0.5)
    axis.axvline(float(traces["vlock"]), color="grey", linewidth=0.5)
    finish(figure, axis, "tuning_near_4ghz.png")


def main(path):
    traces = np.load(path)
    corner = str(traces["corner"])
    settling(traces, corner)
    tuning(traces, corner)


if __name__ == "__main__":
    main(sys.argv[1])
