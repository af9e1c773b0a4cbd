#!/usr/bin/env python3
"""Suklat delay from the pattern runs of a delay bench."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from suklat_measure import MeasureError, pattern_delays, read_wrdata, worst  # noqa: E402

# evaluations of the pattern and the 1 mV ones among them
EXPECTED = [1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0]
OVERDRIVE_CYCLES = [4, 6, 8, 10]
CODES = ["code0", "code1", "code2"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(sys.argv[1]) if len(sys.argv) > 1 else None
    all_delays, all_wrong = [], 0
    for code in CODES:
        record = read_wrdata(os.path.join(folder, f"delay_{code}"))
        delays, wrong = pattern_delays(record, vdd, EXPECTED, OVERDRIVE_CYCLES)
        print(f"{code}: delays {['%.1f ps' % (d * 1e12) for d in delays]}, wrong {wrong}")
        all_delays += delays
        all_wrong += wrong
    slowest = worst(all_delays)
    if math.isinf(slowest):
        if period is None:
            raise MeasureError("a 1 mV decision is missing and no period was given")
        slowest = period
    print(f"wrong_decisions = {all_wrong}")
    print(f"delay_ns = {slowest * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"delay_post: {error}", file=sys.stderr)
        sys.exit(1)
