"""Suklat tests of the range change bench's timeline and judgement."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import range_change_bench as bench  # noqa: E402
from suklat_measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 2e-12
THRESHOLDS = {"fast": 29.8e-3, "slow": -30.1e-3}


def wanted(line):
    """Right decision of every cycle: 1 above the threshold, 0 below."""
    result = []
    for _, _, value, tag in line.cycles:
        if tag == "lead":
            result.append(1 if value > THRESHOLDS["slow"] else 0)
        else:
            result.append(1 if tag[2] > 0 else 0)
    return result


def record(line, decided, delay=300e-12):
    """Clock from the timeline and outputs that reach each decision a fixed delay after its edge."""
    time = np.arange(0, line.time, STEP)
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    qb = np.full_like(time, VDD)
    for ((start, period, _, _), edge), decision in zip(zip(line.cycles, line.rising_edges()), decided):
        clk = np.where((time >= edge) & (time < start + period), VDD, clk)
        after = time >= edge + delay
        if decision is None:
            q = np.where(after, VDD / 2, q)
            qb = np.where(after, VDD / 2, qb)
        else:
            q = np.where(after, VDD * decision, q)
            qb = np.where(after, VDD * (1 - decision), qb)
    return {"time": time, "v(clk)": clk, "v(q)": q, "v(qb)": qb}


def judged(line, decided):
    return bench.judge(line, record(line, decided), VDD)


def index(line, name, cycle):
    return next(k for k, (_, _, _, tag) in enumerate(line.cycles) if tag[:2] == (name, cycle))


def test_timeline_switches_four_ns_before_the_first_fast_edge():
    line, (to_fast, to_slow) = bench.build_timeline(THRESHOLDS)
    first_fast = index(line, "fast", 1)
    first_slow = index(line, "slow", 1)
    edges = line.rising_edges()
    assert edges[first_fast] - to_fast == pytest.approx(4e-9 + bench.deck.EDGE / 2)
    assert edges[first_fast + 1] - edges[first_fast] == pytest.approx(2e-9)
    assert to_slow == pytest.approx(line.cycles[first_slow][0] + 0.5e-9)
    assert len(line.cycles) == bench.LEAD_CYCLES + 2 * bench.RANGE_CYCLES


def test_timeline_alternates_one_mv_about_each_threshold():
    line, _ = bench.build_timeline(THRESHOLDS)
    for name in ("fast", "slow"):
        first = index(line, name, 1)
        assert line.cycles[first][2] == pytest.approx(THRESHOLDS[name] + 1e-3)
        assert line.cycles[first + 1][2] == pytest.approx(THRESHOLDS[name] - 1e-3)


def test_judge_all_right():
    line, _ = bench.build_timeline(THRESHOLDS)
    wrong, valid_from = judged(line, wanted(line))
    assert wrong == {"fast": 0, "slow": 0}
    assert valid_from == {"fast": 1, "slow": 1}


def test_judge_counts_from_the_fourth_cycle():
    line, _ = bench.build_timeline(THRESHOLDS)
    decided = wanted(line)
    for cycle in (2, 3, 5):
        decided[index(line, "fast", cycle)] ^= 1
    wrong, valid_from = judged(line, decided)
    assert wrong == {"fast": 1, "slow": 0}
    assert valid_from == {"fast": 6, "slow": 1}


def test_judge_unresolved_and_last_cycle_are_wrong():
    line, _ = bench.build_timeline(THRESHOLDS)
    decided = wanted(line)
    decided[index(line, "slow", 9)] = None
    decided[index(line, "slow", bench.RANGE_CYCLES)] ^= 1
    wrong, valid_from = judged(line, decided)
    assert wrong == {"fast": 0, "slow": 2}
    assert valid_from["slow"] == bench.RANGE_CYCLES + 1


def test_judge_swapped_outputs_are_all_wrong():
    line, _ = bench.build_timeline(THRESHOLDS)
    decided = [1 - decision for decision in wanted(line)]
    wrong, _ = judged(line, decided)
    judged_cycles = bench.RANGE_CYCLES - bench.FIRST_JUDGED + 1
    assert wrong == {"fast": judged_cycles, "slow": judged_cycles}


def test_judge_missing_cycles_fail():
    line, _ = bench.build_timeline(THRESHOLDS)
    data = record(line, wanted(line))
    cut = data["time"] < line.cycles[-3][0]
    with pytest.raises(MeasureError):
        bench.judge(line, {name: values[cut] for name, values in data.items()}, VDD)


def test_threshold_at_the_window_edge_fails():
    low, high = bench.WINDOWS[1]
    last = (high - low) * 2.0 ** -(bench.BISECTIONS[1] + 1)
    assert bench.inside_window(-30.4e-3, 1) == -30.4e-3
    for edge in (low + last, high - last):
        with pytest.raises(bench.deck.BenchError):
            bench.inside_window(edge, 1)
    with pytest.raises(bench.deck.BenchError):
        bench.inside_window(-30.4e-3, 0)
