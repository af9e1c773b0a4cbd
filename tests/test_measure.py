"""Suklat measurement tests."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import dac_settle_post  # noqa: E402
import dac_settling_post  # noqa: E402
import noise_post  # noqa: E402
import offset_bench  # noqa: E402
import suklat_deck  # noqa: E402
import trim_post  # noqa: E402
from suklat_measure import (MeasureError, band_rms, crossings, decisions,  # noqa: E402
                            delay_after_edge, pattern_delays, read_wrdata, worst)

CASES = os.path.join(HERE, "cases")
VDD = 1.2
PERIOD = 2e-9
STEP = 1e-12


def clock(time, period=PERIOD):
    """Bench clock: low for the first half of each period, 1 ps edges."""
    phase = np.mod(time, period)
    return np.where(phase >= period / 2, VDD, 0.0)


def outputs(time, wanted, delay, period=PERIOD):
    """q and qb that reach each wanted decision a fixed delay after its rising edge."""
    q = np.zeros_like(time)
    for cycle, decision in enumerate(wanted):
        start = cycle * period + period / 2 + delay
        q = np.where(time >= start, VDD * decision, q)
    return q, VDD - q


def record(wanted, delay):
    time = np.arange(0, len(wanted) * PERIOD, STEP)
    q, qb = outputs(time, wanted, delay)
    return {"time": time, "v(clk)": clock(time), "v(q)": q, "v(qb)": qb}


# reading ngspice data

def test_read_wrdata_known_file():
    data = read_wrdata(os.path.join(CASES, "wrdata_good.data"))
    assert list(data) == ["time", "v(q)"]
    assert data["v(q)"][2] == pytest.approx(1.2)


def test_read_wrdata_missing_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "no_such_file.data"))


def test_read_wrdata_garbled_row_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled.data"))


def test_read_wrdata_wrong_scale_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_good.data"), scale="frequency")


# edges and decisions

def test_crossings_rising_and_falling_are_apart():
    time = np.linspace(0, 4, 401)
    wave = np.sin(2 * np.pi * time / 4)
    assert crossings(time, wave, 0.5, rising=True) == pytest.approx([1 / 3], abs=1e-3)
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([2 / 3 * 2.5], abs=2e-3)


def test_decisions_known_pattern():
    wanted = [1, 0, 0, 1, 1]
    data = record(wanted, 300e-12)
    edges, got = decisions(data["time"], data["v(clk)"], data["v(q)"], data["v(qb)"], VDD)
    assert got == wanted
    assert edges[1] - edges[0] == pytest.approx(PERIOD, rel=1e-3)


def test_decisions_unresolved_is_none():
    data = record([1, 0], 300e-12)
    data["v(qb)"] = np.full_like(data["v(qb)"], VDD / 2)
    _, got = decisions(data["time"], data["v(clk)"], data["v(q)"], data["v(qb)"], VDD)
    assert got == [None, None]


def test_delay_known_answer():
    data = record([0, 1], 400e-12)
    edge = PERIOD + PERIOD / 2
    delay = delay_after_edge(data["time"], data["v(q)"], data["v(qb)"], VDD, edge, 2 * PERIOD, 1)
    assert delay == pytest.approx(400e-12, abs=2e-12)


def test_delay_wrong_direction_is_inf():
    data = record([0, 1], 400e-12)
    edge = PERIOD + PERIOD / 2
    assert math.isinf(delay_after_edge(data["time"], data["v(q)"], data["v(qb)"], VDD,
                                       edge, 2 * PERIOD, 0))


def test_pattern_delays_counts_wrong_decisions():
    data = record([1, 0, 1, 1], 250e-12)
    delays, wrong = pattern_delays(data, VDD, [1, 0, 0, 1], [1, 2])
    assert wrong == 1
    assert delays[0] == pytest.approx(250e-12, abs=2e-12)
    assert math.isinf(delays[1])


def test_worst_in_both_orders():
    assert worst([1.0, 3.0]) == 3.0
    assert worst([3.0, 1.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])


# noise

def test_band_rms_white_noise():
    frequency = np.logspace(6, 10, 200)
    density = np.full_like(frequency, 10e-9)
    assert band_rms(frequency, density, 1e9, 1e6) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-6)


def test_band_rms_outside_spectrum_fails():
    frequency = np.logspace(6, 9, 50)
    with pytest.raises(MeasureError):
        band_rms(frequency, np.ones_like(frequency), 2e9)


def test_noise_estimate_refers_latch_by_gain():
    frequency = np.logspace(6, 10, 200)
    preamp = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 3e-9),
              "onoise_spectrum": np.full_like(frequency, 12e-9)}
    latch = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 8e-9)}
    pre, lat, total, gain = noise_post.estimate(preamp, latch, 0.5e-9)
    band = math.sqrt(1e9 - 1e6)
    assert gain == pytest.approx(4.0)
    assert pre == pytest.approx(3e-9 * band, rel=1e-6)
    assert lat == pytest.approx(2e-9 * band, rel=1e-6)
    assert total == pytest.approx(math.hypot(3e-9, 2e-9) * band, rel=1e-6)


def test_noise_integration_time_missing_fails():
    with pytest.raises(MeasureError):
        noise_post.integration_time("no figure here\n")
    assert noise_post.integration_time("integration_ps = 150\n") == pytest.approx(150e-12)


# trim range

def test_trim_range_smaller_side_both_orders():
    text = ("threshold_00 = 0.002\nthreshold_01 = -0.038\nthreshold_02 = 0.039\n"
            "threshold_10 = -0.001\nthreshold_11 = -0.031\nthreshold_12 = 0.040\n")
    found = trim_post.thresholds(text)
    assert trim_post.trim_range(found, 0) == pytest.approx(0.037)
    assert trim_post.trim_range(found, 1) == pytest.approx(0.030)


def test_trim_range_wrong_way_is_not_range():
    found = trim_post.thresholds("threshold_00 = 0\nthreshold_01 = 0.01\nthreshold_02 = 0.04\n")
    assert trim_post.trim_range(found, 0) <= 0


def test_trim_range_missing_threshold_fails():
    with pytest.raises(ValueError):
        trim_post.trim_range(trim_post.thresholds("threshold_00 = 0\n"), 0)


# deck helpers

def test_bits_to_code():
    assert suklat_deck.bits_to_code([1.2, 1.2, 0, 0, 0, 0, 0, 0, 1.2], VDD) == (1, 129)
    assert suklat_deck.bits_to_code([0, 0, 0, 0, 0, 0, 0, 1.2, 0], VDD) == (0, 2)
    with pytest.raises(suklat_deck.BenchError):
        suklat_deck.bits_to_code([0.6] + [0] * 8, VDD)


def test_timeline_edges_and_input_steps():
    line = suklat_deck.Timeline()
    line.add(8e-9, 0.0)
    line.add(2e-9, 5e-3)
    assert line.rising_edges() == pytest.approx([4.025e-9, 9.025e-9])
    points = line.input_pwl(0.0)
    # the input holds its old value until just after the falling edge that opens the cycle
    assert "8.100000e-09 0 8.150000e-09 0.005" in points


# offset ramp

def ramp_record(threshold):
    line = suklat_deck.Timeline()
    values = [(step - 10) * 0.1e-3 for step in range(21)]
    for value in values:
        line.add(PERIOD, value, "fast")
    wanted = [1 if value > threshold else 0 for value in values]
    return line, record(wanted, 300e-12)


def test_residual_known_threshold():
    line, data = ramp_record(0.33e-3)
    assert offset_bench.residual(data, VDD, line, "fast") == pytest.approx(0.35e-3, abs=1e-9)


def test_residual_negative_threshold():
    line, data = ramp_record(-0.52e-3)
    assert offset_bench.residual(data, VDD, line, "fast") == pytest.approx(-0.55e-3, abs=1e-9)


def test_residual_beyond_ramp_reports_the_end():
    line, data = ramp_record(5e-3)
    assert offset_bench.residual(data, VDD, line, "fast") == pytest.approx(1.05e-3, abs=1e-9)


# DAC settling

def test_first_settled_both_orders():
    assert dac_settling_post.first_settled(np.array([2.0, 0.5, 0.1, 0.05])) == 3
    assert dac_settling_post.first_settled(np.array([0.1, 0.5, 2.0, 0.05])) == 4
    assert dac_settling_post.first_settled(np.array([1.0, 1.0])) == 3


# DAC settling 4 ns after each code step

def settling_record(tau, lsb=1e-3, codes=dac_settle_post.CODES, hold=dac_settle_post.HOLD):
    """Output difference that moves to lsb times each code with time constant tau after its step."""
    time = np.arange(0.0, len(codes) * hold, 10e-12)
    difference = np.zeros_like(time)
    for index in range(1, len(codes)):
        start = index * hold
        inside = time >= start
        before, after = lsb * codes[index - 1], lsb * codes[index]
        difference[inside] = after + (before - after) * np.exp(-(time[inside] - start) / tau)
    return time, difference


def test_dac_settle_error_of_a_known_exponential():
    tau = 1e-9
    errors, lsb = dac_settle_post.step_errors(*settling_record(tau))
    assert lsb == pytest.approx(1e-3, rel=1e-6)
    factor = math.exp(-4.0)
    steps = list(zip(dac_settle_post.CODES, dac_settle_post.CODES[1:]))
    for (before, after), error in zip(steps, errors):
        assert error == pytest.approx(abs(after - before) * factor, rel=1e-3)


def test_dac_settle_error_in_lsb_whatever_the_sign_and_scale():
    time, difference = settling_record(1e-9)
    base, _ = dac_settle_post.step_errors(time, difference)
    halved, lsb = dac_settle_post.step_errors(time, -0.5 * difference)
    assert lsb == pytest.approx(-0.5e-3, rel=1e-6)
    assert halved == pytest.approx(base, rel=1e-9)


def test_dac_settle_a_slower_step_reads_twice_the_error():
    fast = dac_settle_post.step_errors(*settling_record(1e-9))[0]
    slow = dac_settle_post.step_errors(*settling_record(4e-9 / (4.0 - math.log(2.0))))[0]
    assert slow == pytest.approx([2 * value for value in fast], rel=1e-3)


def test_dac_settle_worst_of_runs_in_either_order(tmp_path, monkeypatch, capsys):
    time, quick = settling_record(0.5e-9)
    _, late = settling_record(1.5e-9)
    for order in ((quick, late, quick, quick), (late, quick, quick, quick)):
        for (slow, side), difference in zip(dac_settle_post.RUNS, order):
            with open(tmp_path / f"dac_settle_{slow}{side}", "w") as handle:
                handle.write("time v(outp) v(outn)\n")
                for t, value in zip(time[::20], difference[::20]):
                    handle.write(f"{t:.6e} {value:.9e} 0\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        dac_settle_post.main()
        printed = capsys.readouterr().out
        worst = float(printed.split("error_lsb = ")[1])
        assert worst == pytest.approx(128 * math.exp(-4.0 / 1.5), rel=0.02)


def test_dac_settle_missing_or_cut_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "dac_settle_00"))
    time, difference = settling_record(1e-9)
    cut = time < 3 * dac_settle_post.HOLD
    with pytest.raises(MeasureError, match="stops"):
        dac_settle_post.step_errors(time[cut], difference[cut])
    with pytest.raises(MeasureError, match="nothing"):
        dac_settle_post.step_errors(time, np.zeros_like(difference))
