"""Plots the model bench's spectrum and amplitude sweep, and copies the sweep for the datasheet.

python3 tools/plot_model.py RUN_FOLDER SWEEP_CSV SPECTRUM_PNG SWEEP_PNG
"""
import csv
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TONE = 10e3
BIN = TONE / 8


def read_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def main(folder, sweep_copy, spectrum_picture, sweep_picture):
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    for name in ("thd_model_dbc", "thd_transistor_dbc", "dr_db", "full_scale_vpp", "noise_model_uv"):
        if name not in figures:
            sys.exit(f"plot_model: {folder / 'command.log'} has no {name}")

    spectrum = np.loadtxt(folder / "model_spectrum.csv", delimiter=",", skiprows=1)
    noise = np.genfromtxt(folder / "model_noise.csv", delimiter=",", names=True)
    fundamental_rms = 0.5 / np.sqrt(2)
    noise_per_bin = noise["total"] * np.sqrt(BIN) / fundamental_rms

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    shown = (spectrum[:, 0] > 0) & (spectrum[:, 0] <= 200e3)
    axes.vlines(spectrum[shown, 0] / 1e3, -200, spectrum[shown, 1], linewidth=0.8)
    axes.plot(noise["frequency_hz"] / 1e3, 20 * np.log10(noise_per_bin), linewidth=0.8, color="grey",
              label="noise in one 1.25 kHz bin")
    axes.set_xlim(0, 200)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"model at tt, 1 Vpp at 10 kHz, 64k points: THD {figures['thd_model_dbc']:.1f} dBc "
                   f"(transistors {figures['thd_transistor_dbc']:.1f})", fontsize=9)
    figure.tight_layout()
    figure.savefig(spectrum_picture, dpi=90)

    with open(folder / "model_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    level = np.array([float(row["amplitude_dbfs"]) for row in rows])
    thd = np.array([float(row["thd_dbc"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(level, thd, marker=".", linewidth=0.9)
    axes.axhline(-40, color="grey", linewidth=0.5)
    axes.set_xlabel(f"amplitude (dBFS, 0 dBFS = {figures['full_scale_vpp']:.2f} Vpp differential)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title(f"model at tt, 10 kHz: DR {figures['dr_db']:.1f} dB over "
                   f"{figures['noise_model_uv']:.1f} uV of noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(sweep_picture, dpi=90)

    shutil.copyfile(folder / "model_sweep.csv", sweep_copy)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
