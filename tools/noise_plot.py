#!/usr/bin/env python3
# Draws the phase noise of the 2 GHz outputs by source from a model bench's noise.npz
# (build/signoff/.../model/<point>/noise.npz) into doc/phase_noise.png, which is written by this script.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc"
OUTPUT = 2e9
LABELS = {"oscillator": "oscillator (impulse sensitivity)", "filter": "filter resistor",
          "pump": "charge pump", "reference": "reference floor, -150 dBc/Hz stated"}


def main(path):
    data = np.load(path)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.set_title(f"Phase noise at 2 GHz by source, model bench, {data['corner']} "
                   f"{float(data['temp']):g} C, schematic (estimate)", fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    total_freqs = np.logspace(4, 8, 201)
    total = np.zeros(total_freqs.size)
    for name, label in LABELS.items():
        freqs, psd = data[f"{name}_freq"], data[f"{name}_psd"]
        phase = psd * (2 * np.pi * OUTPUT) ** 2
        kept = (freqs >= 1e4) & (freqs <= 1e8)
        axis.semilogx(freqs[kept], 10 * np.log10(phase[kept] / 2), linewidth=1, label=label)
        total += np.interp(np.log(total_freqs), np.log(freqs), phase)
    axis.semilogx(total_freqs, 10 * np.log10(total / 2), "k", linewidth=1.5, label="sum of the estimated sources")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "phase_noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: noise_plot.py NOISE_NPZ")
    main(sys.argv[1])
