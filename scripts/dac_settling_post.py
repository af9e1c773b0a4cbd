#!/usr/bin/env python3
"""Suklat DAC settling: preamp output error on the cycles after each code step."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from suklat_measure import MeasureError, clock_edges, read_wrdata  # noqa: E402

STEP_TIME = 192e-9
CODES = [0, 128, 64, 96]
SETTLED_CYCLES = 4
LIMIT_LSB = 0.3


def step_errors(record, vdd):
    """Error in LSB on each cycle after each code step, from samples before the clock edges."""
    time = record["time"]
    difference = record["v(xdut.outp)"] - record["v(xdut.outn)"]
    edges = clock_edges(time, record["v(clk)"], vdd)
    samples = np.interp(edges - 50e-12, time, difference)
    per_step = []
    for index in range(1, len(CODES)):
        start, stop = index * STEP_TIME, (index + 1) * STEP_TIME
        inside = (edges > start) & (edges < stop)
        values = samples[inside]
        if len(values) <= SETTLED_CYCLES + 1:
            raise MeasureError(f"only {len(values)} clock edges after step {index}")
        per_step.append(values)
    first = per_step[0]
    lsb = (first[-SETTLED_CYCLES:].mean() - settled_before(samples, edges)) / (CODES[1] - CODES[0])
    if abs(lsb) < 1e-9:
        raise MeasureError("the first code step moved the output by nothing")
    errors = [np.abs(values - values[-SETTLED_CYCLES:].mean()) / abs(lsb) for values in per_step]
    return errors


def settled_before(samples, edges):
    before = samples[edges < STEP_TIME]
    if len(before) <= SETTLED_CYCLES:
        raise MeasureError("too few clock edges before the first step")
    return before[-SETTLED_CYCLES:].mean()


def first_settled(worst):
    """First cycle from which every error stays under the limit, or the count plus one."""
    for cycle in range(1, len(worst) + 1):
        if np.all(worst[cycle - 1:] < LIMIT_LSB):
            return cycle
    return len(worst) + 1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for slow in (0, 1):
        record = read_wrdata(os.path.join(folder, f"dac_settling_range{slow}"))
        errors = step_errors(record, vdd)
        worst = np.max(np.vstack([error[:8] for error in errors]), axis=0)
        name = "slow" if slow else "fast"
        for cycle, value in enumerate(worst, start=1):
            print(f"settle_{name}_cycle{cycle}_lsb = {value:.4f}")
        print(f"wait_{name}_cycles = {first_settled(worst)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, MeasureError) as error:
        print(f"dac_settling_post: {error}", file=sys.stderr)
        sys.exit(1)
