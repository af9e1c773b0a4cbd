#!/usr/bin/env python3
"""Suklat model against the transistors on the offset bench's mismatch samples.

    model_samples.py RUN_FOLDER

For each corner of a sign-off run, the model bench's log gives each range's LSB and memory, and
each sample of the offset bench gives its raw threshold, its stored code and its residual. The
model searches the same raw threshold with ideal DAC bits and no noise, and reads the residual as
the offset bench's rising ramp does, half the memory above the trimmed centre. The residual of the
transistors' own code is printed beside it, so that a difference in the code and one in the
residual can be told apart.
"""

import glob
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import suklat_model as model  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
RANGES = ("fast", "slow")


class SampleError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise SampleError(f"unreadable figure {name} = {value}") from None
    return found


def model_figures(text):
    """LSB and memory of each range, in V, from the model bench's log."""
    values = figures(text)
    result = {}
    for name in RANGES:
        lsb = re.search(rf"^{name}: .*\blsb_mv = (\S+),", text, re.MULTILINE)
        key = f"memory_{name}_mv"
        if not lsb or key not in values:
            raise SampleError(f"the model's log gives no LSB or memory for the {name} range")
        result[name] = (float(lsb.group(1)) * 1e-3, values[key] * 1e-3)
    return result


def predicted(raw, lsb, memory):
    """Signed code and ramp residual of a noise-free search with ideal bits, in V."""
    def threshold(side, magnitude):
        return raw - lsb * np.where(side == 1, magnitude, -magnitude)

    side, magnitude = model.trim_search(threshold, 0.0, np.random.default_rng(0), 1)
    code = int(magnitude[0]) if side[0] == 1 else -int(magnitude[0])
    return code, ramp_residual(raw, code, lsb, memory)


def ramp_residual(raw, code, lsb, memory):
    """Threshold that a rising ramp reads at a signed code: the centre plus half the memory."""
    return abs(raw - lsb * code + memory / 2)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error


def compare(folder, corner):
    """Rows of (range, sample, raw, code, model code, residual, model residual, model at own code)."""
    model_logs = glob.glob(os.path.join(folder, "spec", "model", f"{corner}*", "command.log"))
    if len(model_logs) != 1:
        raise SampleError(f"{len(model_logs)} model logs for {corner} in {folder}")
    ranges = model_figures(read(model_logs[0]))
    samples = sorted(glob.glob(os.path.join(folder, "spec", "offset", f"{corner}*sample_*", "command.log")))
    if not samples:
        raise SampleError(f"no offset samples for {corner} in {folder}")
    rows = []
    for path in samples:
        number = int(re.search(r"sample_(\d+)", path).group(1))
        values = figures(read(path))
        for name in RANGES:
            try:
                raw = values[f"raw_{name}_mv"] * 1e-3
                code = int(values[f"code_{name}"])
                residual = values[f"residual_{name}_mv"] * 1e-3
            except KeyError as missing:
                raise SampleError(f"{path} gives no {missing}") from None
            lsb, memory = ranges[name]
            model_code, model_residual = predicted(raw, lsb, memory)
            own = ramp_residual(raw, code, lsb, memory)
            rows.append((name, number, raw, code, model_code, residual, model_residual, own))
    return rows


def main():
    if len(sys.argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        sys.exit(2)
    folder = sys.argv[1]
    try:
        tables = {corner: compare(folder, corner) for corner in CORNERS}
    except SampleError as error:
        print(f"model_samples: {error}", file=sys.stderr)
        sys.exit(1)
    print("figures of the model (ideal bits, no noise) against the extracted core's offset bench")
    print(f"{'corner':<10} {'range':<5} {'sample':>6} {'raw mV':>8} {'code':>5} {'model':>6} "
          f"{'residual mV':>11} {'model mV':>9} {'model at code':>13}")
    for corner, rows in tables.items():
        for name, number, raw, code, model_code, residual, model_residual, own in rows:
            print(f"{corner:<10} {name:<5} {number:>6} {raw * 1e3:8.3f} {code:5d} {model_code:6d} "
                  f"{residual * 1e3:11.3f} {model_residual * 1e3:9.3f} {own * 1e3:13.3f}")
        worst = max(abs(row[5] - row[6]) for row in rows)
        print(f"model_residual_error_mv_{corner} = {worst * 1e3:.3f}")


if __name__ == "__main__":
    main()
