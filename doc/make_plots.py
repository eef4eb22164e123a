#!/usr/bin/env python3
# make_plots.py ----------------------------------------------------------
# Datasheet plots from a sign-off run's output
# ------------------------------------------------------------------------
"""Writes the datasheet's plots into doc/ from build/signoff/nyala_sar.

    python3 doc/make_plots.py [RUN_FOLDER]
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from nyala_sar import spectrum  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
CORNER = "typical"
SIZE = (6.4, 3.6)
DPI = 90


def bench_folder(run, bench, corner=CORNER):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no output of {bench} at {corner} in {run}")
    return folder


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------
# Model DNL and INL
# ------------------------------------------------------------------------

def plot_linearity(run):
    path = os.path.join(bench_folder(run, "model_linearity"), "worst_instance.txt")
    with open(path) as data:
        title = data.readline().lstrip("# ").split(":")[0]
    code, dnl, inl = np.loadtxt(path, unpack=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(code, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.axhline(0.5, color="red", linewidth=0.6, linestyle="--")
    top.axhline(-0.5, color="red", linewidth=0.6, linestyle="--")
    top.set_title(f"Model, worst of 200 mismatch instances ({title})", fontsize=9)
    bottom.plot(code, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 1023)
    save(figure, "model_linearity.png")


# ------------------------------------------------------------------------
# Model spectra
# ------------------------------------------------------------------------

def plot_spectra(run):
    folder = bench_folder(run, "model_spectrum")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, mode, label in zip(axes, ("low_noise", "fast"), ("low-noise mode", "fast mode")):
        codes = np.loadtxt(os.path.join(folder, f"{mode}_codes.txt"))
        cycles = spectrum.coherent_bin(codes.size, 127)
        figures = spectrum.analyse(codes, cycles)
        power = spectrum.power_db(codes)
        axis.plot(np.arange(power.size) / codes.size, power, linewidth=0.5)
        axis.set_title(f"{label}: ENOB {figures['enob']:.2f} bit", fontsize=9)
        axis.set_xlabel("frequency / conversion rate")
        axis.set_ylim(-140, 5)
    axes[0].set_ylabel("dB relative to the tone")
    save(figure, "model_spectra.png")


# ------------------------------------------------------------------------
# Comparator noise against mode
# ------------------------------------------------------------------------

def plot_noise(run):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as table:
        for row in csv.DictReader(table):
            if row["row"] in ("noise_fast", "noise_low_noise"):
                values[(row["row"], row["where"])] = float(row["value"])
    corners = ["slow", "typical", "fast"]
    missing = [(row, corner) for row in ("noise_fast", "noise_low_noise") for corner in corners
               if (row, corner) not in values]
    if missing:
        raise ValueError(f"values.csv lacks {missing}")

    figure, axis = plt.subplots(figsize=SIZE)
    position = np.arange(len(corners))
    for offset, row, label, limit in ((-0.2, "noise_fast", "fast mode", 450),
                                      (0.2, "noise_low_noise", "low-noise mode", 250)):
        bars = axis.bar(position + offset, [values[(row, corner)] for corner in corners], 0.4, label=label)
        axis.hlines(limit, position[0] - 0.45, position[-1] + 0.45, colors=bars[0].get_facecolor(),
                    linestyles="--", linewidth=0.8)
    axis.set_xticks(position, corners)
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_title("Comparator noise estimate from .noise, extracted (dashed: limits)", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "comparator_noise.png")


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "nyala_sar")
    plot_linearity(run)
    plot_spectra(run)
    plot_noise(run)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
