"""Suklat waveform measurements."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(time, clk, vdd):
    edges = crossings(time, clk, vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasureError("no rising clock edge")
    return edges


def decisions(time, clk, q, qb, vdd):
    """Decision of each evaluation: 1, 0, or None where q and qb do not agree.

    An evaluation is read just before the next rising clock edge, or at the
    end of the record for the last one.
    """
    edges = clock_edges(time, clk, vdd)
    ends = list(edges[1:] - 20e-12) + [time[-1]]
    result = []
    for end in ends:
        qv = np.interp(end, time, q)
        qbv = np.interp(end, time, qb)
        if qv > 0.9 * vdd and qbv < 0.1 * vdd:
            result.append(1)
        elif qv < 0.1 * vdd and qbv > 0.9 * vdd:
            result.append(0)
        else:
            result.append(None)
    return edges, result


def delay_after_edge(time, q, qb, vdd, edge, end, decision):
    """Clock edge to full swing of both outputs towards decision, or inf."""
    rise, fall = (q, qb) if decision == 1 else (qb, q)
    window = (time >= edge) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("no samples in the evaluation window")
    t = time[window]
    up = crossings(t, rise[window], 0.9 * vdd, rising=True)
    down = crossings(t, fall[window], 0.1 * vdd, rising=False)
    if len(up) == 0 or len(down) == 0:
        return math.inf
    return max(up[-1], down[-1]) - edge


def pattern_delays(record, vdd, expected, measured_cycles):
    """Delays and wrong decisions of a pattern run.

    expected lists the right decision of every evaluation; measured_cycles
    names the evaluations whose delay is taken.
    """
    time, clk, q, qb = record["time"], record["v(clk)"], record["v(q)"], record["v(qb)"]
    edges, got = decisions(time, clk, q, qb, vdd)
    if len(edges) < len(expected):
        raise MeasureError(f"{len(edges)} evaluations for {len(expected)} expected")
    wrong = sum(1 for want, have in zip(expected, got) if want != have)
    delays = []
    for cycle in measured_cycles:
        end = edges[cycle + 1] if cycle + 1 < len(edges) else time[-1]
        if got[cycle] != expected[cycle]:
            delays.append(math.inf)
        else:
            delays.append(delay_after_edge(time, q, qb, vdd, edges[cycle], end, expected[cycle]))
    return delays, wrong


def worst(values):
    """Largest value, with inf for a missing one; fails on an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values)


def band_rms(frequency, density, upper, lower=None):
    """Rms of a noise density (per root hertz) from lower to upper, trapezoidal."""
    lower = frequency[0] if lower is None else lower
    if upper <= lower or upper > frequency[-1] or lower < frequency[0]:
        raise MeasureError(f"band {lower:.3g} to {upper:.3g} Hz is outside the spectrum")
    grid = np.concatenate(([lower], frequency[(frequency > lower) & (frequency < upper)], [upper]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))
