#!/usr/bin/env python3
"""Datasheet curves from the runs of make plots"""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import read_columns  # noqa: E402

BIT_TIME = 5e-9
FIGURE_SIZE = (6.0, 3.6)
RESOLUTION = 100


def find_one(pattern):
    # Take the single file a run left, and stop on none or several
    paths = sorted(glob.glob(pattern))
    if len(paths) != 1:
        sys.exit(f"plots: expected one file for {pattern}, found {len(paths)}")
    return paths[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=RESOLUTION)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_transimpedance(runs, out, corners):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        frequency, zt = read_columns(find_one(f"{runs}/ac_{corner}/spec/ac/{corner}/zt_curve.txt"), ("frequency", "zt"))
        axes.semilogx(frequency, zt, label=corner)
    axes.axhline(74, color="grey", linestyle="--", linewidth=0.8, label="74 dBOhm")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_ylim(50, 85)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, f"{out}/plot_transimpedance.png")


def plot_supply(runs, out, cases):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for label, folder in cases:
        frequency, sensitivity = read_columns(find_one(f"{runs}/{folder}/spec/supply/*/supply_curve.txt"),
                                              ("frequency", "sensitivity"))
        axes.semilogx(frequency, sensitivity, label=label)
    axes.set_xlabel("Supply ripple frequency (Hz)")
    axes.set_ylabel("Input-referred (uA/V)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, f"{out}/plot_supply_rejection.png")


def plot_eye(runs, out):
    # Fold the record on two bit times after the first pattern period
    times, output = read_columns(find_one(f"{runs}/pattern_tt/spec/pattern/*/eye.txt"), ("time", "output"))
    start = 10e-9 + 127 * BIT_TIME
    keep = times >= start
    times = times[keep] - start
    phase = numpy.mod(times, 2 * BIT_TIME)
    wraps = numpy.nonzero(numpy.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for piece_times, piece_values in zip(numpy.split(phase, wraps), numpy.split(output[keep], wraps)):
        axes.plot(piece_times * 1e9, piece_values * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.grid(True, linewidth=0.3)
    save(figure, f"{out}/plot_eye.png")


def plot_wake(runs, out):
    times, output, enable = read_columns(find_one(f"{runs}/wake_tt/spec/wake/*/wake.txt"), ("time", "output", "enable"))
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(times * 1e6, output * 1e3, linewidth=0.3, label="OUTP - OUTN")
    axes.plot(times * 1e6, enable * 100, linewidth=0.8, label="EN (V x 100)")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("mV")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    save(figure, f"{out}/plot_wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds the runs of make plots")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)

    plot_transimpedance(args.runs, args.out, ("tt", "ss_hot", "ff_cold"))
    plot_supply(args.runs, args.out, (("tt, dark", "supply_tt_dark"), ("tt, 30 uA", "supply_tt_lit"),
                                      ("ff_cold, 30 uA", "supply_ff_cold_lit")))
    plot_eye(args.runs, args.out)
    plot_wake(args.runs, args.out)


if __name__ == "__main__":
    main()
