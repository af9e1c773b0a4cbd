#!/usr/bin/env python3
"""Suklat model bench."""

import dataclasses
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import suklat_model as model  # noqa: E402
import suklat_deck as deck  # noqa: E402
from noise_post import estimate, integration_time  # noqa: E402
from suklat_measure import (MeasureError, decisions, delay_after_edge,  # noqa: E402
                            pattern_delays, read_wrdata)

RANGES = {"fast": {"slow": 0, "period": 2e-9, "step": 10e-12},
          "slow": {"slow": 1, "period": 8e-9, "step": 20e-12}}
OVERDRIVES = [1e-3, 3e-3, 10e-3]
BIG = 0.5
# latch inputs: the fit takes the small-signal ones, the largest gives the integration time
# Each is timed with both signs and the two delays averaged, because the extracted latch has an
# offset of its own (all decisions at 0.1 and 0.3 mV came out 0 at fast_hot).
LATCH_INPUTS = [1e-3, 3.16228e-3, 10e-3, 100e-3]
FIT_INPUTS = 3
LATCH_EDGE = 3
# 8 steps over +-5 mV leave 0.04 mV, which moves the 1 mV delay by about 1 ps
BISECTIONS = 8
WINDOW = 5e-3
HOLD_EVALUATIONS = 3
YIELD_DRAWS = 10000
SEED = 1
PARALLEL_DECKS = 6
CASES = ["p", "n", "full0", "full1", "iref"]
# modes of the memory deck: fast range at 500 MHz, fast range at 125 MHz, slow range at 125 MHz
MEMORY_MODES = {"fast": 0, "fast_125": 1, "slow": 2}
# the gain deck's clocks, fast range, and its cycles; the gain is read before the last two edges
GAIN_PERIODS = (2e-9, 8e-9)
GAIN_CYCLES = 6


# cell sizes
def device_size(cell, name):
    """Width and length of one device of a cell's schematic, in m."""
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == name:
                values = dict(field.split("=", 1) for field in fields if "=" in field)
                return si(values["w"]), si(values["l"])
    raise model.ModelError(f"{name} is not in {path}")


def si(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise model.ModelError(f"cannot read the number {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def echoed(text, name):
    """The value that a deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {found[0]}")
    return value


def sub_info(info, name):
    folder = os.path.join(info["dir"], name)
    os.makedirs(folder, exist_ok=True)
    return dict(info, dir=folder)


# dc: preamplifier gain, DAC span and unit gm/Id
def run_dc(info):
    vdd = info["vdd"]
    controls = os.path.join(ROOT, "benches", "suklat_controls.inc")
    text = f"""* Suklat model, dc characterisation
{deck.header_lines(info)}
.param tclk=2n slowbit=0 sidebit=0 dall=0 vdiff=0
{deck.fixture(vdd, "0")}
.include {controls}
VINP srcp 0 {{vcm+vdiff/2}}
VINN srcn 0 {{vcm-vdiff/2}}
.option method=gear reltol=1e-4
.control
foreach r 0 1
  alterparam slowbit = $r
* cases: +1 mV, -1 mV, full code of side 0 and of side 1, reference current up 1%
  foreach c 0 1 2 3 4
    alterparam vdiff = 0
    alterparam sidebit = 0
    alterparam dall = 0
    if $c = 0
      alterparam vdiff = 1m
    end
    if $c = 1
      alterparam vdiff = -1m
    end
    if $c = 2
      alterparam dall = 1
    end
    if $c = 3
      alterparam sidebit = 1
      alterparam dall = 1
    end
    reset
    if $c = 4
      alter iref dc = 10.1u
    end
    op
    let vod = v(xdut.outp) - v(xdut.outn)
    let vocm = (v(xdut.outp) + v(xdut.outn))/2
    let vbn = v(xdut.vbn)
    echo "vod_{{$r}}_{{$c}} = $&vod"
    echo "vocm_{{$r}}_{{$c}} = $&vocm"
    echo "vbn_{{$r}}_{{$c}} = $&vbn"
    destroy all
  end
end
.endc
.end
"""
    log = deck.run_ngspice(text, "dc", sub_info(info, "dc"))
    result = {}
    for name, setting in RANGES.items():
        r = setting["slow"]
        def get(key, case):
            return echoed(log, f"{key}_{r}_{CASES.index(case)}")
        gain = (get("vod", "p") - get("vod", "n")) / 2e-3
        zero = (get("vod", "p") + get("vod", "n")) / 2
        # side 1 sinks from outn, raising vod; input-referred, that lowers the threshold
        span_side1 = (get("vod", "full1") - zero) / gain
        span_side0 = (zero - get("vod", "full0")) / gain
        if gain <= 0 or span_side1 <= 0 or span_side0 <= 0:
            raise MeasureError(f"{name}: gain {gain:.3g}, spans {span_side1:.3g} and {span_side0:.3g} V")
        vbn_step = get("vbn", "iref") - get("vbn", "p")
        if vbn_step <= 0:
            raise MeasureError(f"{name}: vbn did not rise with the reference current")
        result[name] = {"gain": gain, "vocm": (get("vocm", "p") + get("vocm", "n")) / 2,
                        "lsb": min(span_side0, span_side1) / 255,
                        "span_mv": (span_side0 * 1e3, span_side1 * 1e3),
                        "unit_gm_id": math.log(1.01) / vbn_step}
    return result


# noise: the noise bench in each range
def run_noise(info, name):
    setting = RANGES[name]
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        text = handle.read()
    scale = setting["period"] / RANGES["fast"]["period"]
    edits = [
        (".include ../cells/suklat_core.spice", deck.header_lines(info)),
        (".include suklat_fixture.inc", deck.fixture(info["vdd"])),
        (".include suklat_controls.inc", ".include " + os.path.join(ROOT, "benches", "suklat_controls.inc")),
        (".param tclk=2n slowbit=0", f".param tclk={setting['period']:.3g} slowbit={setting['slow']}"),
        (".tran 2p 10n 0 4p", f".tran 2p {10e-9 * scale:.3g} 0 4p"),
        ("from=6n to=7n", f"from={6e-9 * scale:.3g} to={7e-9 * scale:.3g}"),
    ]
    for old, new in edits:
        if old not in text:
            raise MeasureError(f"benches/noise.sp no longer holds {old!r}")
        text = text.replace(old, new)
    sub = sub_info(info, f"noise_{name}")
    log = deck.run_ngspice(text, "noise", sub)
    window = integration_time(log)
    preamp = read_wrdata(os.path.join(sub["dir"], "noise_preamp.data"), scale="frequency")
    latch = read_wrdata(os.path.join(sub["dir"], "noise_latch.data"), scale="frequency")
    _, _, total, _ = estimate(preamp, latch, window)
    return total


# latch: regeneration from the latch bench
def latch_deck(info, vout):
    with open(os.path.join(ROOT, "benches", "blocks", "latch.sp")) as handle:
        text = handle.read()
    circuit = text.split(".control")[0]
    if ".param vout=" not in circuit:
        raise MeasureError("benches/blocks/latch.sp no longer sets vout")
    circuit = re.sub(r"\.param vout=\S+", f".param vout={vout:.6g}", circuit)
    circuit = circuit.replace("\n", "\n" + deck.header_lines(info), 1)
    lines = ["* hold each input for four decisions; the fourth is timed",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, dv in enumerate(LATCH_INPUTS):
        for sign, tag in ((1, "p"), (-1, "n")):
            lines += [f"alterparam dv = {sign * dv:.6g}", "reset", "tran 1p 7.5n 0 1p",
                      f"wrdata latch_{index}{tag}.data v(clk) v(q) v(qb)", "destroy all"]
    return circuit + "\n".join(lines + [".endc", ".end", ""])


def run_latch(info, name, vout):
    sub = sub_info(info, f"latch_{name}")
    deck.run_ngspice(latch_deck(info, vout), "latch", sub)
    delays = []
    for index, dv in enumerate(LATCH_INPUTS):
        both = [latch_delay(read_wrdata(os.path.join(sub["dir"], f"latch_{index}{tag}.data")), info["vdd"])
                for tag in ("p", "n")]
        delays.append(sum(both) / 2)
    return delays


def latch_delay(record, vdd):
    """Delay of the timed decision, which must differ from the one before."""
    time, q, qb = record["time"], record["v(q)"], record["v(qb)"]
    edges, got = decisions(time, record["v(clk)"], q, qb, vdd)
    if len(edges) <= LATCH_EDGE:
        raise MeasureError(f"{len(edges)} clock edges in the latch run")
    if got[LATCH_EDGE] is None or got[LATCH_EDGE] == got[LATCH_EDGE - 1]:
        raise MeasureError("the timed latch decision is missing or wrong")
    return delay_after_edge(time, q, qb, vdd, edges[LATCH_EDGE], time[-1], got[LATCH_EDGE])


def fit_latch(delays, vdd):
    """tau, t_int and g_int of the latch from its delays."""
    tau, intercept = model.fit_regeneration(LATCH_INPUTS[:FIT_INPUTS], delays[:FIT_INPUTS])
    t_int = delays[-1]
    return tau, t_int, model.integration_gain(tau, intercept, t_int, vdd)


# transistors: the whole comparator at code zero
def pattern_values():
    values = [BIG, -BIG, BIG, -BIG]
    for overdrive in OVERDRIVES:
        values += [overdrive, BIG, -overdrive, -BIG]
    return values[:-1]


def stepped_source(values, period, sign, term):
    """One input leg's PWL: a value a cycle, each moved just after the falling clock edge.

    term holds {} where the value goes, in the expression of the input difference.
    """
    def level(value):
        return f"{{vcm{sign}{term.format(f'{value:.6g}')}/2}}"

    points = [f"0 {level(values[0])}"]
    for cycle in range(1, len(values)):
        start = cycle * period
        points.append(f"{start + 50e-12:.6e} {level(values[cycle - 1])}")
        points.append(f"{start + 100e-12:.6e} {level(values[cycle])}")
    return "pwl(" + " ".join(points) + ")"


def delay_deck(info, name):
    setting = RANGES[name]
    period, step = setting["period"], setting["step"]
    values = pattern_values()

    def source(sign):
        return stepped_source(values, period, sign, "(sel ? vth+({}) : vtest)")

    controls = os.path.join(ROOT, "benches", "suklat_controls.inc")
    hold = (HOLD_EVALUATIONS + 0.5) * period
    return f"""* Suklat model, comparator delay at code zero
{deck.header_lines(info)}
.param tclk={period:.3g} slowbit={setting['slow']} sidebit=0 dall=0 vtest=0 vth=0 sel=0
{deck.fixture(info["vdd"])}
.include {controls}
VINP srcp 0 {source("+")}
VINN srcn 0 {source("-")}
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let half = {info["vdd"] / 2}
let lo = {-WINDOW}
let hi = {WINDOW}
let n = 0
option reltol=1e-3
while n < {BISECTIONS}
  let mid = (lo + hi)/2
  alterparam vtest = $&mid
  reset
  tran 2p {hold:.6e} 0 {2 * step:.3g}
  meas tran qend find v(q) at={hold - 0.1e-9:.6e}
  if qend > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let vth = (lo + hi)/2
echo "threshold = $&vth"
option reltol=1e-4
alterparam sel = 1
alterparam vth = $&vth
reset
tran 2p {len(values) * period:.6e} 0 {step:.3g}
wrdata pattern.data v(clk) v(q) v(qb)
.endc
.end
"""


def run_delays(info, name):
    """Worst delay of the two signs at each overdrive."""
    sub = sub_info(info, f"delay_{name}")
    log = deck.run_ngspice(delay_deck(info, name), "delay", sub)
    threshold = echoed(log, "threshold")
    record = read_wrdata(os.path.join(sub["dir"], "pattern.data"))
    values = pattern_values()
    expected = [1 if value > 0 else 0 for value in values]
    cycles = [index for index, value in enumerate(values) if abs(value) < BIG]
    delays, wrong = pattern_delays(record, info["vdd"], expected, cycles)
    if wrong:
        raise MeasureError(f"{name}: {wrong} wrong decisions in the delay pattern")
    worst = [max(delays[2 * index], delays[2 * index + 1]) for index in range(len(OVERDRIVES))]
    return threshold, worst


# memory: threshold after a decision of 1 and after one of 0, at code zero
# The output latch's state is set by one decision, so one prior serves here where the memory bench
# takes three. Without mismatch the threshold lies within a few tenths of a millivolt of zero, so the
# windows are narrower too: 5 mV either way in 8 steps (39 uV), then 0.25 mV about it in 5 (16 uV).
def memory_deck(info, mode):
    with open(os.path.join(ROOT, "benches", "memory_body.inc")) as handle:
        body = handle.read()
    for name in ("suklat_fixture.inc", "suklat_controls.inc"):
        line = f".include {name}"
        if line not in body:
            raise MeasureError(f"benches/memory_body.inc no longer holds {line!r}")
        body = body.replace(line, f".include {os.path.join(ROOT, 'benches', name)}")
    return f"""* Suklat model, threshold after runs of equal decisions
{deck.header_lines(info)}
.param tclk=2n slowbit=0 sidebit=0 dall=0 priors=1
.csparam mode_first={mode} mode_last={mode} code_first=0 code_last=0 nwide=8 nnarrow=5 wide=0.005 narrow=0.00025
{body}
.end
"""


def run_memory(info, name):
    """Memory and centre of the threshold in one mode of the memory deck, in V."""
    mode = MEMORY_MODES[name]
    log = deck.run_ngspice(memory_deck(info, mode), "memory", sub_info(info, f"memory_{name}"))
    return echoed(log, f"memory_mv_{mode}0") * 1e-3, echoed(log, f"centre_mv_{mode}0") * 1e-3


# gain: the preamplifier's output difference at the clock edge, inputs alternating by 1 mV
def gain_deck(info, period):
    values = [1e-3 if cycle % 2 else -1e-3 for cycle in range(GAIN_CYCLES + 1)]

    def source(sign):
        return stepped_source(values, period, sign, "({})")

    controls = os.path.join(ROOT, "benches", "suklat_controls.inc")
    edges = [(cycle + 0.5) * period - 10e-12 for cycle in (GAIN_CYCLES - 2, GAIN_CYCLES - 1)]
    return f"""* Suklat model, preamplifier gain at the clock edge, fast range
{deck.header_lines(info)}
.param tclk={period:.3g} slowbit=0 sidebit=0 dall=0
{deck.fixture(info["vdd"])}
.include {controls}
VINP srcp 0 {source("+")}
VINN srcn 0 {source("-")}
.option method=gear reltol=1e-4
.tran 2p {GAIN_CYCLES * period:.6e} 0 10p
.control
run
let diff = v(xdut.outp) - v(xdut.outn)
meas tran before_minus find diff at={edges[0]:.6e}
meas tran before_plus find diff at={edges[1]:.6e}
let gain = (before_plus - before_minus)/2m
echo "gain_at_edge = $&gain"
.endc
.end
"""


def run_gain(info, period):
    name = f"gain_{period * 1e9:.0f}ns"
    log = deck.run_ngspice(gain_deck(info, period), "gain", sub_info(info, name))
    gain = echoed(log, "gain_at_edge")
    if gain <= 0:
        raise MeasureError(f"the preamplifier's gain at the edge is {gain:.3g} with a {period * 1e9:g} ns clock")
    return gain


def agreement(predicted, measured):
    """Largest error of predicted against measured, in percent of measured."""
    if len(predicted) != len(measured) or not measured:
        raise MeasureError("the model and the transistors give different counts of delays")
    errors = [abs(p - m) / m * 100 for p, m in zip(predicted, measured)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a delay is missing")
    return max(errors)


def main():
    info = deck.corner()
    vdd = info["vdd"]

    # device sizes
    pair_w, pair_l = device_size("suklat_preamp", "Xin_p")
    latch_w, latch_l = device_size("suklat_latch", "Xin_p")
    unit_w, unit_l = device_size("suklat_dac", "Xunit0")
    sigma_pair = model.pair_sigma(pair_w, pair_l)
    sigma_latch = model.pair_sigma(latch_w, latch_l)
    sigma_unit_vt, sigma_unit_beta = model.unit_sigmas(unit_w, unit_l)

    print("running the dc characterisation ...", flush=True)
    dc = run_dc(info)

    # run the noise, latch and delay decks of both ranges side by side
    # Each is one single-threaded ngspice in its own folder. The model's rows come last in a
    # sign-off run, when most workers are idle, and this takes the model from the end of CI.
    print("running the noise, latch, comparator, memory and gain decks ...", flush=True)
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        jobs = {}
        for name in MEMORY_MODES:
            jobs[name, "memory"] = pool.submit(run_memory, info, name)
        for name in RANGES:
            jobs[name, "noise"] = pool.submit(run_noise, info, name)
            jobs[name, "latch"] = pool.submit(run_latch, info, name, dc[name]["vocm"])
            jobs[name, "delay"] = pool.submit(run_delays, info, name)
        for period in GAIN_PERIODS:
            jobs["gain", period] = pool.submit(run_gain, info, period)
        results = {key: job.result() for key, job in jobs.items()}

    ranges, errors, compared = {}, [], {}
    for name in RANGES:
        noise = results[name, "noise"]
        latch = results[name, "latch"]
        tau, t_int, g_int = fit_latch(latch, vdd)
        memory, _ = results[name, "memory"]
        rng = model.Range(tau=tau, t_int=t_int, g_int=g_int, gain=dc[name]["gain"], swing=vdd,
                          noise=noise, lsb=dc[name]["lsb"], unit_gm_id=dc[name]["unit_gm_id"],
                          sigma_pair=sigma_pair, sigma_latch=sigma_latch,
                          sigma_unit_vt=sigma_unit_vt, sigma_unit_beta=sigma_unit_beta, memory=memory)
        ranges[name] = rng
        sigma_offset = math.hypot(sigma_pair, sigma_latch / rng.gain)
        print(f"{name}: tau_ps = {tau * 1e12:.2f}, t_int_ps = {t_int * 1e12:.1f}, g_int = {g_int:.3g}, "
              f"gain = {rng.gain:.3f}, noise_mv = {noise * 1e3:.4f}, lsb_mv = {rng.lsb * 1e3:.4f}, "
              f"span_mv = {dc[name]['span_mv'][0]:.2f}/{dc[name]['span_mv'][1]:.2f}, "
              f"unit_gm_id = {rng.unit_gm_id:.2f}, sigma_offset_mv = {sigma_offset * 1e3:.3f}")
        print(f"{name}: latch delays " + ", ".join(
            f"{dv * 1e3:g} mV {t * 1e12:.1f} ps" for dv, t in zip(LATCH_INPUTS, latch)))

        threshold, measured = results[name, "delay"]
        predicted = [float(model.delay(od, rng)) for od in OVERDRIVES]
        for od, p, m in zip(OVERDRIVES, predicted, measured):
            print(f"{name} {od * 1e3:g} mV: model {p * 1e12:.1f} ps, transistors {m * 1e12:.1f} ps, "
                  f"error {abs(p - m) / m * 100:.1f}%")
        print(f"{name}: threshold at code zero {threshold * 1e3:.3f} mV")
        errors.append(agreement(predicted, measured))
        compared[name] = {"overdrive": OVERDRIVES, "model": predicted, "transistors": measured,
                          "latch_inputs": LATCH_INPUTS, "latch_delays": latch}

    # shift of the fast range between a 125 MHz calibration and its 500 MHz clock
    # Each range is calibrated at its own clock, so the design's ranges carry no shift; the
    # counter-case trims the fast range at 125 MHz, where the latch's offset reaches the input
    # through the settled gain, and uses it at 500 MHz, through the gain at the clock edge.
    rate_shift = results["fast", "memory"][1] - results["fast_125", "memory"][1]
    gain_500, gain_125 = (results["gain", period] for period in GAIN_PERIODS)
    rate_gain = gain_125 / gain_500 - 1
    print(f"memory_fast_mv = {ranges['fast'].memory * 1e3:.4f}")
    print(f"memory_slow_mv = {ranges['slow'].memory * 1e3:.4f}")
    print(f"rate_shift_mv = {rate_shift * 1e3:.4f}")
    print(f"gain_at_edge_500mhz = {gain_500:.4f}")
    print(f"gain_at_edge_125mhz = {gain_125:.4f}")
    counter = dict(ranges, fast=dataclasses.replace(ranges["fast"], cal_shift=rate_shift,
                                                     cal_shift_gain=rate_gain))
    share_125, _ = model.trim_yield(counter, YIELD_DRAWS, SEED)

    # figures
    error_rate = max(model.log10_decision_error(1e-3, rng.noise) for rng in ranges.values())
    share, residuals = model.trim_yield(ranges, YIELD_DRAWS, SEED)
    p_over = max(model.log10_p_delay_over(1e-9, rng) for rng in ranges.values())
    for name, residual in residuals.items():
        print(f"{name}: residual over {YIELD_DRAWS} draws, sigma {residual.std() * 1e3:.3f} mV, "
              f"largest {abs(residual).max() * 1e3:.3f} mV")

    # keep the parameters and draws for the datasheet's plots
    with open(os.path.join(info["dir"], "model.json"), "w") as handle:
        json.dump({"ranges": {name: dataclasses.asdict(rng) for name, rng in ranges.items()},
                   "delays": compared}, handle, indent=1)
    with open(os.path.join(info["dir"], "residuals.csv"), "w") as handle:
        handle.write("fast_v,slow_v\n")
        for fast, slow in zip(residuals["fast"], residuals["slow"]):
            handle.write(f"{fast:.6e},{slow:.6e}\n")

    print("figures below come from the model, on parameters simulated at this corner")
    print(f"delay_error_pct = {max(errors):.2f}")
    print(f"log10_decision_error_rate = {error_rate:.3f}")
    print(f"trim_yield_pct = {share * 100:.3f}")
    print(f"trim_yield_125mhz_calibration_pct = {share_125 * 100:.3f}")
    print(f"log10_p_delay_over_1ns = {p_over:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, MeasureError, deck.BenchError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
