#!/usr/bin/env python3
"""Suklat extracted wiring: capacitance on each net of a block, and its differential pairs.

    wiring.py NETLIST [A:B ...]

Every extracted capacitor adds its value to both of its nets; a net's wiring is that sum, and
its share to ground is the part whose other end is vss. Each pair A:B prints both nets and how
far apart they are, in percent of their mean. Devices carry no wiring here, because the kit's
models hold their own capacitance.
"""

import sys

from merge_parallel import NetlistError, capacitor_key, logical_lines, number

GROUND = "vss"


def wiring(text):
    """Net to (total, to ground) capacitance in farads, from the netlist's C lines."""
    nets = {}
    count = 0
    for line in logical_lines(text):
        if line[:1].lower() != "c":
            continue
        first, second, value = capacitor_key(line)
        farads = number(value)
        if farads < 0:
            raise NetlistError(f"negative capacitance: {line!r}")
        count += 1
        for net, other in ((first, second), (second, first)):
            total, ground = nets.get(net, (0.0, 0.0))
            nets[net] = (total + farads, ground + (farads if other == GROUND else 0.0))
    if count == 0:
        raise NetlistError("the netlist holds no capacitor")
    return nets


def pair_mismatch(nets, first, second):
    """Both nets' wiring and their difference in percent of the mean."""
    for net in (first, second):
        if net not in nets:
            raise NetlistError(f"no wiring on net {net}")
    a, b = nets[first][0], nets[second][0]
    return a, b, 100.0 * abs(a - b) / ((a + b) / 2)


def main():
    if len(sys.argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        sys.exit(2)
    try:
        with open(sys.argv[1]) as handle:
            nets = wiring(handle.read())
        pairs = [argument.split(":") for argument in sys.argv[2:]]
        if any(len(pair) != 2 for pair in pairs):
            raise NetlistError("a pair is written A:B")
        results = [(first, second, *pair_mismatch(nets, first, second)) for first, second in pairs]
    except (OSError, NetlistError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{'net':<16} {'wiring fF':>10} {'to vss fF':>10}")
    for net in sorted(net for net in nets if not net.startswith("a_")):
        total, ground = nets[net]
        print(f"{net:<16} {total * 1e15:10.2f} {ground * 1e15:10.2f}")
    inner = [net for net in nets if net.startswith("a_")]
    if inner:
        largest = max(inner, key=lambda net: nets[net][0])
        print(f"{len(inner)} inner nets, the largest {largest} with {nets[largest][0] * 1e15:.2f} fF")
    for first, second, a, b, percent in results:
        print(f"pair {first}:{second} {a * 1e15:.2f} and {b * 1e15:.2f} fF, {percent:.2f}% apart")


if __name__ == "__main__":
    main()
