#!/usr/bin/env python3
"""Suklat datasheet plots."""

import argparse
import csv
import glob
import json
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import suklat_model as model  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def model_runs(folder):
    """model.json of each corner's run, by corner name."""
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "*", "model.json"))):
        run = os.path.basename(os.path.dirname(path))
        corner = next((name for name in CORNERS if run.startswith(name)), None)
        if corner is None:
            continue
        with open(path) as handle:
            runs[corner] = (json.load(handle), os.path.dirname(path))
    missing = [name for name in CORNERS if name not in runs]
    if missing:
        raise SystemExit(f"no model run of {', '.join(missing)} in {folder}")
    return runs


def ranges_of(data):
    return {name: model.Range(**values) for name, values in data["ranges"].items()}


# plot the delay against overdrive
def plot_delay(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    overdrive = np.logspace(-4, -1, 100)
    for axis, name in zip(axes, ["fast", "slow"]):
        for corner, (data, _) in runs.items():
            rng = ranges_of(data)[name]
            axis.plot(overdrive * 1e3, model.delay(overdrive, rng) * 1e9, color=COLOURS[corner],
                      label=f"{corner}, model")
            measured = data["delays"][name]
            axis.plot(np.array(measured["overdrive"]) * 1e3, np.array(measured["transistors"]) * 1e9,
                      "o", color=COLOURS[corner], label=f"{corner}, transistors")
        axis.set_xscale("log")
        axis.set_xlabel("overdrive (mV)")
        axis.set_title(f"{name} range, code zero")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("clock to full output (ns)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# plot the residual offset over the model's draws
def plot_residual(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    bins = np.linspace(-1.5, 1.5, 61)
    for corner, (_, folder) in runs.items():
        with open(os.path.join(folder, "residuals.csv")) as handle:
            rows = list(csv.DictReader(handle))
        for axis, name in zip(axes, ["fast", "slow"]):
            values = np.array([float(row[f"{name}_v"]) for row in rows]) * 1e3
            axis.hist(values, bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    for axis, name in zip(axes, ["fast", "slow"]):
        axis.set_xlabel("residual offset after trim (mV)")
        axis.set_title(f"{name} range, model, {len(rows)} draws")
        axis.axvline(-1.5, color="black", linestyle=":")
        axis.axvline(1.5, color="black", linestyle=":")
    axes[0].set_ylabel("draws")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# plot the trim transfer of one drawn part
def plot_trim(runs, path, seed=3):
    data, _ = runs["typical"]
    ranges = ranges_of(data)
    part = model.Part(ranges, seed)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    codes = np.arange(-255, 256)
    for name, colour in (("fast", "tab:blue"), ("slow", "tab:orange")):
        threshold = [part.threshold(name, 1 if code > 0 else 0, abs(int(code))) for code in codes]
        axis.plot(codes, np.array(threshold) * 1e3, color=colour, label=f"{name} range")
    axis.set_xlabel("trim code (side 1 positive)")
    axis.set_ylabel("threshold (mV)")
    axis.set_title(f"trim transfer, model, typical, draw {seed}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "model-runs", "spec", "model"),
                        help="folder of the model bench's runs, one a corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    runs = model_runs(options.runs)
    for name, plot in (("delay_overdrive.png", plot_delay), ("residual_model.png", plot_residual),
                       ("trim_transfer.png", plot_trim)):
        print(f"plotting {name} ...", flush=True)
        plot(runs, os.path.join(options.out, name))


if __name__ == "__main__":
    main()
