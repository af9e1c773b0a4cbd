"""Suklat model tests."""

import math
import os
import sys

import numpy as np
import pytest
from scipy import stats

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_bench as bench  # noqa: E402
import suklat_model as model  # noqa: E402
from suklat_measure import MeasureError  # noqa: E402


def typical(**changes):
    values = dict(tau=40e-12, t_int=200e-12, g_int=20.0, gain=3.0, swing=1.2, noise=0.4e-3,
                  lsb=0.15e-3, unit_gm_id=15.0, sigma_pair=1.8e-3, sigma_latch=1.9e-3,
                  sigma_unit_vt=7e-3, sigma_unit_beta=9e-3)
    values.update(changes)
    return model.Range(**values)


# regeneration fit
def test_fit_recovers_time_constant_of_an_exponential():
    tau, swing = 35e-12, 0.6
    dv = np.array([0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3])
    # a node that grows as dv exp(t / tau) reaches the swing at tau ln(swing / dv)
    t = 150e-12 + tau * np.log(swing / dv)
    fitted, intercept = model.fit_regeneration(dv, t)
    assert fitted == pytest.approx(tau, rel=1e-9)
    assert intercept == pytest.approx(150e-12 + tau * math.log(swing), rel=1e-9)


def test_fit_refuses_rising_delays_and_short_or_bad_input():
    dv = [1e-3, 2e-3, 4e-3]
    with pytest.raises(model.ModelError):
        model.fit_regeneration(dv, [1e-10, 2e-10, 3e-10])
    with pytest.raises(model.ModelError):
        model.fit_regeneration(dv[:2], [2e-10, 1e-10])
    with pytest.raises(model.ModelError):
        model.fit_regeneration(dv, [3e-10, math.inf, 1e-10])


def test_integration_gain_puts_the_delay_back_on_the_fit():
    tau, intercept, t_int, swing = 40e-12, 400e-12, 250e-12, 1.2
    rng = typical(tau=tau, t_int=t_int, swing=swing, gain=1.0,
                  g_int=model.integration_gain(tau, intercept, t_int, swing))
    for dv in (0.1e-3, 1e-3):
        assert float(model.delay(dv, rng)) == pytest.approx(intercept - tau * math.log(dv), rel=1e-9)


# delay
def test_delay_falls_by_tau_ln10_a_decade_and_stops_at_integration():
    rng = typical()
    step = float(model.delay(1e-3, rng) - model.delay(10e-3, rng))
    assert step == pytest.approx(rng.tau * math.log(10), rel=1e-9)
    assert float(model.delay(1.0, rng)) == pytest.approx(rng.t_int)
    assert float(model.delay(-1e-3, rng)) == float(model.delay(1e-3, rng))


def test_metastability_against_sampled_delays():
    rng = typical(tau=100e-12)
    limit = 500e-12
    inputs = np.random.default_rng(3).uniform(-0.5, 0.5, 2_000_000)
    sampled = np.mean(model.delay(inputs, rng) > limit)
    assert sampled > 1e-3
    assert model.log10_p_delay_over(limit, rng) == pytest.approx(math.log10(sampled), abs=0.02)
    assert model.log10_p_delay_over(rng.t_int / 2, rng) == 0.0


# decision errors
def test_single_decision_error_is_the_gaussian_tail():
    assert model.log10_decision_error(1e-3, 0.4e-3, votes=1) == pytest.approx(
        math.log10(stats.norm.sf(2.5)), rel=1e-9)


def test_majority_of_five_against_the_binomial_sum():
    p = stats.norm.sf(1e-3 / 0.5e-3)
    direct = sum(math.comb(5, k) * p ** k * (1 - p) ** (5 - k) for k in (3, 4, 5))
    assert model.log10_decision_error(1e-3, 0.5e-3) == pytest.approx(math.log10(direct), rel=1e-9)
    assert model.majority_error(p) == pytest.approx(direct, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.log10_decision_error(1e-3, 0.0)


# search
def test_noise_free_search_lands_within_one_lsb():
    lsb = 0.15e-3
    offset = np.random.default_rng(5).uniform(-30e-3, 30e-3, 2000)
    weights = np.tile(2.0 ** np.arange(model.BITS), (offset.size, 1))
    threshold = model.make_threshold(offset, weights, lsb)
    side, magnitude = model.trim_search(threshold, 1e-12, np.random.default_rng(1), offset.size)
    residual = threshold(side, magnitude)
    assert np.all(np.abs(residual) <= lsb * 1.0001)
    # side 1 corrects a positive threshold
    assert np.all(side[offset > lsb] == 1)
    assert np.all(side[offset < -lsb] == 0)
    assert np.all(np.abs(magnitude - np.floor(np.abs(offset) / lsb)) <= 1)


def test_part_search_matches_the_vector_search():
    ranges = {"fast": typical(noise=1e-9)}
    part = model.Part(ranges, seed=11)
    side, magnitude = part.search("fast")
    assert abs(part.threshold("fast", side, magnitude)) <= 3 * ranges["fast"].lsb * 2


def test_trim_yield_counts_only_parts_inside_the_limit():
    ranges = {"fast": typical(), "slow": typical(gain=4.0)}
    share, residuals = model.trim_yield(ranges, 2000, seed=2)
    inside = (np.abs(residuals["fast"]) <= 1.5e-3) & (np.abs(residuals["slow"]) <= 1.5e-3)
    assert share == pytest.approx(inside.mean())
    share_tight, _ = model.trim_yield(ranges, 2000, seed=2, limit=0.05e-3)
    assert share_tight < share


def test_pair_sigma_follows_the_area():
    assert model.pair_sigma(32e-6, 0.3e-6) == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(9.6))
    assert model.pair_sigma(4e-6, 1e-6) == pytest.approx(2 * model.pair_sigma(16e-6, 1e-6))
    with pytest.raises(model.ModelError):
        model.pair_sigma(0, 1e-6)


# bench parsing
def test_echoed_reads_one_value_and_fails_otherwise():
    assert bench.echoed("a = 1\nthreshold = 4.39e-4\n", "threshold") == pytest.approx(4.39e-4)
    with pytest.raises(MeasureError):
        bench.echoed("a = 1\n", "threshold")
    with pytest.raises(MeasureError):
        bench.echoed("threshold = 1\nthreshold = 2\n", "threshold")
    with pytest.raises(MeasureError):
        bench.echoed("threshold = nan\n", "threshold")
    with pytest.raises(ValueError):
        bench.echoed("threshold = 1.2.3\n", "threshold")


def test_agreement_picks_the_worst_in_either_order():
    assert bench.agreement([110, 100], [100, 100]) == pytest.approx(10)
    assert bench.agreement([100, 130], [100, 100]) == pytest.approx(30)
    assert bench.agreement([80], [100]) == pytest.approx(20)
    with pytest.raises(MeasureError):
        bench.agreement([1, 2], [1])
    with pytest.raises(MeasureError):
        bench.agreement([1], [math.inf])


def test_si_numbers():
    assert bench.si("0.3u") == pytest.approx(0.3e-6)
    assert bench.si("2.3k") == pytest.approx(2300)
    assert bench.si("10meg") == pytest.approx(1e7)
    with pytest.raises(model.ModelError):
        bench.si("3 volts")


def test_device_size_reads_the_schematic():
    assert bench.device_size("suklat_preamp", "Xin_p") == pytest.approx((32e-6, 0.3e-6))
    with pytest.raises(model.ModelError):
        bench.device_size("suklat_preamp", "Xnothing")


# terms of use: memory and the shift between the calibration's clock and the use clock
def test_residual_in_use_adds_the_shift_and_half_the_memory():
    rng = typical(memory=0.4e-3, cal_shift=0.2e-3, cal_shift_gain=0.1)
    centre, worst = model.residual_in_use(np.array([0.1e-3, -0.5e-3]), np.array([1e-3, -2e-3]), rng)
    assert centre == pytest.approx([0.4e-3, -0.5e-3], abs=1e-12)
    assert worst == pytest.approx([0.6e-3, 0.7e-3], abs=1e-12)
    _, flipped = model.residual_in_use(np.array([0.1e-3]), np.array([1e-3]), typical(
        memory=-0.4e-3, cal_shift=0.2e-3, cal_shift_gain=0.1))
    assert flipped == pytest.approx([0.6e-3], abs=1e-12)


def test_trim_yield_falls_with_memory_and_follows_the_shift():
    ranges = {"fast": typical(), "slow": typical(gain=4.0)}
    share, residuals = model.trim_yield(ranges, 2000, seed=2)
    shifted = {"fast": typical(cal_shift=0.3e-3), "slow": typical(gain=4.0)}
    _, moved = model.trim_yield(shifted, 2000, seed=2)
    assert np.mean(moved["fast"] - residuals["fast"]) == pytest.approx(0.3e-3, abs=1e-9)
    forgetful = {"fast": typical(memory=3.2e-3), "slow": typical(gain=4.0)}
    assert model.trim_yield(forgetful, 2000, seed=2)[0] == 0.0
    assert share > 0.9
