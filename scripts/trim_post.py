#!/usr/bin/env python3
"""Suklat trim range from the thresholds that the trim bench printed."""

import os
import re
import sys

PATTERN = re.compile(r"^threshold_([01])([012]) = (\S+)\s*$")


def thresholds(text):
    """Thresholds by (range, code) from run.log text; code 1 is side 1 at full scale."""
    found = {}
    for line in text.splitlines():
        match = PATTERN.match(line)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = float(match.group(3))
    return found


def trim_range(found, slow):
    """Smaller shift of the threshold from code zero to full code of either side."""
    try:
        zero, side1, side0 = (found[(slow, code)] for code in range(3))
    except KeyError as missing:
        raise ValueError(f"no threshold {missing} in the log") from missing
    down, up = zero - side1, side0 - zero
    if down <= 0 or up <= 0:
        # a full code that moves the threshold the wrong way trims nothing
        return min(down, up, 0.0)
    return min(down, up)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        found = thresholds(handle.read())
    for slow, name in ((0, "fast"), (1, "slow")):
        print(f"range_{name}_mv = {trim_range(found, slow) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
