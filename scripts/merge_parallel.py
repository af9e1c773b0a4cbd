#!/usr/bin/env python3
"""Suklat parallel-device merge: one instance for each set of equal parallel transistors.

Magic extracts every finger of a drawn device as its own transistor, so the DAC's
255 unit fingers and their dummies become 473 instances that ngspice evaluates one
by one. Fingers in parallel (same drain and source in either order, gate, bulk,
model, w and l) are one device of multiplicity m: this writes them as one instance
with m = their count and the mean of their diffusion areas and perimeters, so the
junctions add up to the drawn ones. Capacitors, ports and everything else pass
unchanged, but in a fixed order: Magic writes its elements in another order in each
build, which moves ngspice's matrix and the last step of a bisection, so the devices
and then the capacitors are sorted by their nodes and values and renumbered. The kit's models scale the mismatch with m*w*l, so a merged device
draws the mismatch of its whole area. Each transistor gets pre_layout=0, which
takes the overlap and fringe capacitance that the extraction already holds out
of the model, as in the sign-off's own extracted netlists.

Magic's flat netlist of a block read from GDS declares no ports, so the ports
and their order are taken from the block's schematic, and each must be a net of
the layout.

    merge_parallel.py IN.spice SCHEMATIC.spice OUT.spice
"""

import sys

DIFFUSION = ("as", "ad", "ps", "pd")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter: 0.2432p, 1.66u, 3."""
    body = text.rstrip("fpnum")
    scale = text[len(body):]
    if len(scale) > 1:
        raise NetlistError(f"unreadable number {text!r}")
    try:
        return float(body) * UNIT[scale]
    except ValueError:
        raise NetlistError(f"unreadable number {text!r}") from None


def logical_lines(text):
    """Join '+' continuation lines onto the line before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_device(line):
    """Name, four nodes, model and ordered parameters of one X transistor line."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    params = [w.split("=", 1) for w in words if "=" in w]
    if len(positional) != 6:
        raise NetlistError(f"expected name, 4 nodes and a model: {line!r}")
    name, d, g, s, b, model = positional
    return name, [d, g, s, b], model, params


def schematic_ports(text):
    """Name and ports of the one .subckt of a schematic."""
    heads = [line.split()[1:] for line in logical_lines(text) if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise NetlistError("the schematic must hold exactly one .subckt with ports")
    return heads[0][0], heads[0][1:]


def merge(text, cell, ports):
    """Return the netlist with equal parallel transistors merged, and the count before and after."""
    out = []
    nets = set()
    groups = {}
    for line in logical_lines(text):
        head = line[:1].lower()
        if line.lower().startswith(".subckt"):
            if line.split()[1] != cell:
                raise NetlistError(f"the layout's cell is {line.split()[1]}, not {cell}")
            out.append(f".subckt {cell} {' '.join(ports)}")
            continue
        if head in "xcr" and line.strip():
            nets.update(w for w in line.split()[1:] if "=" not in w)
        if head != "x" or "mos" not in line:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = parse_device(line)
        values = dict(params)
        if "m" in values or "M" in values:
            raise NetlistError(f"{name} already has a multiplicity")
        for key in DIFFUSION + ("w", "l"):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        if s < d:
            d, s = s, d
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        rest = tuple((k, v) for k, v in params if k not in DIFFUSION and k != "pre_layout")
        rest += (("pre_layout", "0"),)
        key = (d, g, s, b, model, rest)
        if key not in groups:
            groups[key] = {"values": {k: [] for k in DIFFUSION}, "count": 0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in DIFFUSION:
            group["values"][k].append(number(values[k]))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no net of the layout is named {' '.join(missing)}")
    if not any(isinstance(item, str) and item.lower().startswith(".subckt") for item in out):
        raise NetlistError("the netlist holds no .subckt")
    devices, capacitors, others = [], [], []
    for item in out:
        if isinstance(item, tuple):
            d, g, s, b, model, rest = item
            group = groups[item]
            n = group["count"]
            # sum in sorted order, so that the fingers' order cannot move the last digit
            diffusion = " ".join(f"{k}={sum(sorted(group['values'][k])) / n:.6g}" for k in DIFFUSION)
            others_text = " ".join(f"{k}={v}" for k, v in rest)
            multiplicity = f" m={n}" if n > 1 else ""
            devices.append(f"{d} {g} {s} {b} {model} {diffusion} {others_text}{multiplicity}")
        elif item[:1].lower() == "x":
            devices.append(item.split(None, 1)[1])
        elif item[:1].lower() == "c":
            capacitors.append(capacitor_key(item))
        else:
            others.append(item)
    lines = fixed_order(others, devices, capacitors)
    before = sum(group["count"] for group in groups.values())
    return "\n".join(lines) + "\n", before, len(groups)


def capacitor_key(line):
    """Nodes in sorted order and value of one two-terminal capacitor line.

    Magic ends a capacitor to a node that it takes as floating with a '$ **FLOATING' comment,
    which is dropped.
    """
    words = line.split("$", 1)[0].split()
    if len(words) != 4:
        raise NetlistError(f"expected name, 2 nodes and a value: {line!r}")
    first, second = sorted(words[1:3])
    number(words[3])
    return first, second, words[3]


def fixed_order(others, devices, capacitors):
    """Header, sorted and renumbered devices and capacitors, then the closing lines."""
    closing = [line for line in others if line.lower().startswith(".ends")]
    header = [line for line in others if not line.lower().startswith(".ends")]
    lines = header + [f"X{index} {body}" for index, body in enumerate(sorted(devices))]
    lines += [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(sorted(capacitors))]
    return lines + closing


def main():
    if len(sys.argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    try:
        with open(sys.argv[1]) as handle:
            text = handle.read()
        with open(sys.argv[2]) as handle:
            cell, ports = schematic_ports(handle.read())
        merged, before, after = merge(text, cell, ports)
        if before == 0:
            raise NetlistError("no transistor in the netlist")
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
    with open(sys.argv[3], "w") as handle:
        handle.write(merged)
    print(f"merge_parallel: {before} transistors into {after}")


if __name__ == "__main__":
    main()
