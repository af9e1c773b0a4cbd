#!/usr/bin/env python3
"""Suklat input noise estimate from the preamp and replica-latch spectra."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from suklat_measure import MeasureError, band_rms, read_wrdata  # noqa: E402


def integration_time(text):
    match = re.search(r"^integration_ps = (\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError("the bench printed no integration_ps")
    value = float(match.group(1)) * 1e-12
    if value <= 0:
        raise MeasureError(f"integration time {value} is not positive")
    return value


def estimate(preamp, latch, window):
    """Preamp and latch parts of the input noise, rms, over 1/(2 window)."""
    upper = 1 / (2 * window)
    frequency = preamp["frequency"]
    preamp_rms = band_rms(frequency, preamp["inoise_spectrum"], upper)
    gain = preamp["onoise_spectrum"][0] / preamp["inoise_spectrum"][0]
    latch_rms = band_rms(latch["frequency"], latch["inoise_spectrum"], upper) / gain
    return preamp_rms, latch_rms, (preamp_rms ** 2 + latch_rms ** 2) ** 0.5, gain


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        window = integration_time(handle.read())
    preamp = read_wrdata(os.path.join(folder, "noise_preamp.data"), scale="frequency")
    latch = read_wrdata(os.path.join(folder, "noise_latch.data"), scale="frequency")
    preamp_rms, latch_rms, total, gain = estimate(preamp, latch, window)
    print("input noise is an estimate from .noise, integrated over 1/(2 x integration time)")
    print(f"preamp_gain = {gain:.3f}")
    print(f"preamp_rms_mv = {preamp_rms * 1e3:.4f}")
    print(f"latch_rms_mv = {latch_rms * 1e3:.4f}")
    print(f"input_rms_mv = {total * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, MeasureError, KeyError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
