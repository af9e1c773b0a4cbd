#!/usr/bin/env python3
"""Suklat DAC settling: output error 4 ns after each code step, in LSB."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from suklat_measure import MeasureError, read_wrdata  # noqa: E402

HOLD = 40e-9
CODES = [0, 128, 64, 96, 127, 128]
# the search's first steps and the most significant carry; 96 to 127 only sets up the carry
JUDGED = [(0, 128), (128, 64), (64, 96), (127, 128)]
READ_AFTER = 4e-9
SETTLED_SPAN = 10e-9
RUNS = [(slow, side) for slow in (0, 1) for side in (0, 1)]


def step_errors(time, difference, hold=HOLD, codes=CODES):
    """Error of each code step READ_AFTER after it, and the LSB, from one run.

    Each code holds for one hold; its settled value is the mean of the last
    SETTLED_SPAN of its hold. The LSB is the settled change from code 0 to
    code 128 over 128.
    """
    if time[-1] < len(codes) * hold - SETTLED_SPAN / 2:
        raise MeasureError(f"the run stops at {time[-1] * 1e9:.1f} ns, before its last code settles")
    settled = []
    for index in range(len(codes)):
        end = (index + 1) * hold
        inside = (time > end - SETTLED_SPAN) & (time <= end)
        if inside.sum() < 2:
            raise MeasureError(f"no samples at the end of code {codes[index]}")
        settled.append(difference[inside].mean())
    lsb = (settled[1] - settled[0]) / (codes[1] - codes[0])
    if lsb == 0 or not np.isfinite(lsb):
        raise MeasureError("the step from code 0 to 128 moved the output by nothing")
    errors = []
    for index in range(1, len(codes)):
        value = np.interp(index * hold + READ_AFTER, time, difference)
        errors.append(abs(value - settled[index]) / abs(lsb))
    return errors, lsb


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for slow, side in RUNS:
        record = read_wrdata(os.path.join(folder, f"dac_settle_{slow}{side}"))
        difference = record["v(outp)"] - record["v(outn)"]
        errors, lsb = step_errors(record["time"], difference)
        name = f"{'slow' if slow else 'fast'}_side{side}"
        print(f"lsb_{name}_uv = {abs(lsb) * 1e6:.3f}")
        for code_from, code_to, error in zip(CODES, CODES[1:], errors):
            if (code_from, code_to) in JUDGED:
                print(f"error_{name}_{code_from}_{code_to}_lsb = {error:.4f}")
                worst = max(worst, error)
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, MeasureError) as error:
        print(f"dac_settle_post: {error}", file=sys.stderr)
        sys.exit(1)
