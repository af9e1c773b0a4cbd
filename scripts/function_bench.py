#!/usr/bin/env python3
"""Suklat function bench: reset, one calibration, decisions in both ranges."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import suklat_deck as deck  # noqa: E402
from suklat_measure import MeasureError, decisions  # noqa: E402

SLOW_PERIOD = deck.SLOW_PERIOD
FAST_PERIOD = deck.FAST_PERIOD
RESET_CYCLES = 6
OFFSET = 20e-3

# cycles after each range change: three to settle, two at 2.5 mV, then the pattern
SETTLE = [50e-3, -50e-3, 50e-3]
NEAR = [2.5e-3, -2.5e-3]
PATTERN = [5e-3, -5e-3, 50e-3, -50e-3, 400e-3, -5e-3, 5e-3, -400e-3, 5e-3, -50e-3, 400e-3, -5e-3]
SEGMENTS = [0, 1, 0, 1]


def build_timeline(slow_offset, switch_edge):
    """Bench timeline, with the slow pin moved slow_offset(period) into a segment.

    Returns the timeline, the slow pin's events and the cal pulse as (rise, fall).
    """
    line = deck.Timeline()
    for _ in range(RESET_CYCLES):
        line.add(SLOW_PERIOD, 0.0, "reset")
    cal_pulse = deck.add_calibration(line, switch_edge)
    slow_events = []
    for slow in SEGMENTS:
        period = SLOW_PERIOD if slow else FAST_PERIOD
        slow_events.append((line.time + slow_offset(period), slow))
        for value in SETTLE:
            line.add(period, value, "settle")
        for value in NEAR:
            line.add(period, value, "near")
        for value in PATTERN:
            line.add(period, value, "pattern")
    return line, slow_events, cal_pulse


def attenuation(info):
    """Share of a source difference that reaches the gates with short on."""
    vdd, vcm = info["vdd"], info["vcm"]
    text = f"""* Suklat calibration short attenuation
{deck.header_lines(info)}
{deck.fixture(vdd, f"pulse(0 {vdd} 4n 50p 50p 3.95n 8n)")}
VSRCP srcp 0 {vcm + 0.05}
VSRCN srcn 0 {vcm - 0.05}
VSHORT short 0 {vdd}
VSLOWA slow_a 0 0
VSIDE side 0 0
""" + "".join(f"V{pin.upper()} {pin} 0 0\n" for pin in deck.CODE_PINS) + """
.tran 10p 40n 0 20p
.control
run
let gate = v(inp) - v(inn)
meas tran gate_diff avg gate from=30n to=40n
echo "gate_share = $&gate_diff"
.endc
.end
"""
    log = deck.run_ngspice(text, "attenuation", info)
    for line in log.splitlines():
        if line.startswith("gate_share = "):
            return float(line.split("=")[1]) / 0.1
    raise deck.BenchError("attenuation run printed no gate_share")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift-ps", type=float, default=None,
                        help="put rst_n, cal and slow edges on a clock edge, shifted by this much")
    parser.add_argument("--switch-edge", type=int, default=deck.SWITCH_EDGE,
                        help="first edge of the 125 MHz clock in the calibration")
    args = parser.parse_args()
    info = deck.corner()
    vdd, vcm = info["vdd"], info["vcm"]

    share = attenuation(info)
    vcal = OFFSET / share
    print(f"cal_share = {share:.4f}")

    # place control edges mid low phase, or on a clock edge for the edge cases
    if args.shift_ps is None:
        line, slow_events, (cal_rise, cal_fall) = build_timeline(lambda period: 0.5e-9, args.switch_edge)
        shift = {"rst": 18e-9, "cal": cal_rise}
    else:
        # put each 50% point on that of a clock edge at the source, shifted
        # The cal edge lands on the first calibration edge, so edge 1 is that one or the next.
        delta = args.shift_ps * 1e-12
        line, slow_events, (cal_rise, cal_fall) = build_timeline(lambda period: period / 2 + delta,
                                                                 args.switch_edge)
        first_edge = line.cycles[RESET_CYCLES][0] + line.cycles[RESET_CYCLES][1] / 2
        shift = {"rst": 2.5 * SLOW_PERIOD + delta, "cal": first_edge + delta}
    rst = deck.step_pwl([(shift["rst"], vdd)], 0.0)
    cal = deck.step_pwl([(shift["cal"], vdd), (shift["cal"] + cal_fall - cal_rise, 0.0)], 0.0)
    slow = deck.step_pwl([(time, vdd * level) for time, level in slow_events], 0.0)

    text = f"""* Suklat function
{deck.header_lines(info)}
{deck.fixture(vdd, line.clock_pwl(vdd))}
{deck.cosim_logic(vdd)}
* drive reset, calibrate and range
VRST rst_n 0 {rst}
VCAL cal 0 {cal}
VSLOW slow 0 {slow}

* add the offset on the input side: +20 mV fast, -20 mV slow at the gates
VPAT pattern 0 {line.input_pwl(0.0)}
BDIFF diff 0 V = v(pattern) + (1 - 2*v(slow_a)/{vdd}) * (v(short)/{vdd}*{vcal:.6g} + (1 - v(short)/{vdd})*{OFFSET})
BSRCP srcp 0 V = {vcm} + v(diff)/2
BSRCN srcn 0 V = {vcm} - v(diff)/2
"""
    record = deck.run_transient(text, "function", info, line.time, deck.CALIBRATION_SAVED)

    # read the decisions of every cycle
    edges, got = decisions(record["time"], record["v(clk)"], record["v(q)"], record["v(qb)"], vdd)
    if len(edges) != len(line.cycles):
        raise MeasureError(f"{len(edges)} clock edges for {len(line.cycles)} cycles")
    errors = 0
    near_errors = 0
    for (start, period, value, tag), decision in zip(line.cycles, got):
        want = 1 if value > 0 else 0
        if tag == "pattern" and decision != want:
            errors += 1
            print(f"wrong decision at {start * 1e9:.1f} ns: input {value * 1e3:+.1f} mV, got {decision}")
        if tag == "near" and decision != want:
            near_errors += 1
            print(f"wrong near decision at {start * 1e9:.1f} ns: input {value * 1e3:+.1f} mV, got {decision}")

    # check the calibration
    cal_end = line.cycles[RESET_CYCLES + deck.CAL_EDGES - 1][0]
    index_end = record["time"].searchsorted(cal_end)
    done = record["v(done)"][index_end] > 0.9 * vdd
    unknown = record["v(unknown)"].max() > vdd / 2
    fast, slow_code = deck.stored_codes(record, vdd)
    large = fast[1] > 100 and slow_code[1] > 100 and fast[0] != slow_code[0]
    print(f"cal_done = {int(done)}")
    print(f"unknown_outputs = {int(unknown)}")
    print(f"code_fast_side = {fast[0]}")
    print(f"code_fast_magnitude = {fast[1]}")
    print(f"code_slow_side = {slow_code[0]}")
    print(f"code_slow_magnitude = {slow_code[1]}")
    print(f"decision_errors = {errors}")
    errors += (not done) + unknown + (not large)
    print(f"errors = {errors}")
    print(f"range_change_errors = {near_errors}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, MeasureError) as error:
        print(f"function_bench: {error}", file=sys.stderr)
        sys.exit(1)
