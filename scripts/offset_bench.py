#!/usr/bin/env python3
"""Suklat offset bench: raw and trimmed thresholds of one mismatch sample."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import suklat_deck as deck  # noqa: E402
import function_bench as fb  # noqa: E402
from suklat_measure import MeasureError, decisions  # noqa: E402

SLOW_PERIOD = deck.SLOW_PERIOD
FAST_PERIOD = deck.FAST_PERIOD
RESET_CYCLES = 6
RAMP_STEP = 0.1e-3
RAMP_HALF = 16
SETTLE = 4
# the raw bisection: 10 steps over 20 mV either way leave 39 uV; each trial holds its input for
# three evaluations and reads the third, the threshold of the running comparator that the
# calibration sees (the first after the operating point lies up to about 1 mV away)
RAW_WINDOW = 0.02
BISECTIONS = 10
RAW_EVALUATIONS = 3


def held_in_reset(vdd, slow):
    """Logic outputs while rst_n is low: no short, code zero, range from the pin."""
    lines = ["* hold the logic outputs as in reset",
             "VSHORT short 0 0", f"VSLOWA slow_a 0 {vdd * slow}", "VSIDE side 0 0"]
    lines += [f"V{pin.upper()} {pin} 0 0" for pin in deck.CODE_PINS]
    return "\n".join(lines) + "\n"


def logic_and_controls(info, line, rst_events, cal_events, slow_events, logic, added=(0.0, 0.0, 1.0)):
    """Fixture and stimulus shared by every deck of this bench.

    d_cosim serves one transient a process, so the bisection decks, which run
    many, hold the logic's reset outputs with sources instead. The transistors
    are the same in every deck and in the same order, so each draws the same
    mismatch. added = (fast, slow, share) is an input difference that the gates
    see in each range whether the short is on or off, as if it were the
    comparator's own offset; it moves the raw threshold by minus its value.
    """
    vdd, vcm = info["vdd"], info["vcm"]
    fast, slow, share = added
    return f"""{deck.header_lines(info)}
{deck.fixture(vdd, line.clock_pwl(vdd))}
{logic}
VRST rst_n 0 {deck.step_pwl(rst_events, 0.0)}
VCAL cal 0 {deck.step_pwl(cal_events, 0.0)}
VSLOW slow 0 {deck.step_pwl(slow_events, 0.0)}
VPAT pattern 0 {line.input_pwl(0.0)}
VSHIFT shift 0 0
BADD added 0 V = ({fast:.6g} + ({slow:.6g} - {fast:.6g})*v(slow_a)/{vdd}) * (1 + v(short)/{vdd}*{1 / share - 1:.6g})
BSRCP srcp 0 V = {vcm} + v(pattern)/2 + v(shift)/2 + v(added)/2
BSRCN srcn 0 V = {vcm} - v(pattern)/2 - v(shift)/2 - v(added)/2
"""


def raw_threshold(info, slow, added=(0.0, 0.0, 1.0)):
    """Threshold with the logic held in reset, by bisection of a dc input."""
    vdd = info["vdd"]
    period = SLOW_PERIOD if slow else FAST_PERIOD
    line = deck.Timeline()
    for _ in range(RAW_EVALUATIONS + 1):
        line.add(period, 0.0)
    text = f"""* Suklat raw threshold
{logic_and_controls(info, line, [], [], [(0.1e-9, vdd * slow)], held_in_reset(vdd, slow), added)}"""
    stop = (RAW_EVALUATIONS + 0.5) * period
    tsample = stop - 0.1e-9
    text += f"""
.option method=gear
.save v(q) v(clk)
.tran 10p {stop:.6e} 0 20p
.control
let lo = {-RAW_WINDOW}
let hi = {RAW_WINDOW}
let n = 0
while n < {BISECTIONS}
  let mid = (lo + hi)/2
  alter VSHIFT dc = $&mid
  tran 10p {stop:.6e} 0 20p
  meas tran qend find v(q) at={tsample:.6e}
  if qend > {vdd / 2}
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let vth = (lo + hi)/2
echo "raw_threshold = $&vth"
.endc
.end
"""
    moved = "_moved" if added[:2] != (0.0, 0.0) else ""
    log = deck.run_ngspice(text, f"raw_{'slow' if slow else 'fast'}{moved}", info)
    for row in log.splitlines():
        if row.startswith("raw_threshold = "):
            threshold = float(row.split("=")[1])
            if abs(threshold) > RAW_WINDOW * (1 - 2.0 ** (1 - BISECTIONS)):
                raise deck.BenchError(f"the raw threshold {threshold * 1e3:.2f} mV ends at the window's edge")
            return threshold
    raise deck.BenchError("the bisection printed no threshold")


def residual(record, vdd, line, tag):
    """Threshold of a rising 0.1 mV ramp: midway between the last 0 and the first 1."""
    edges, got = decisions(record["time"], record["v(clk)"], record["v(q)"], record["v(qb)"], vdd)
    if len(edges) != len(line.cycles):
        raise MeasureError(f"{len(edges)} clock edges for {len(line.cycles)} cycles")
    ramp = [(value, decision) for (_, _, value, name), decision in zip(line.cycles, got)
            if name == tag]
    if any(decision is None for _, decision in ramp):
        raise MeasureError(f"an unresolved decision in the {tag} ramp")
    ones = [value for value, decision in ramp if decision == 1]
    zeros = [value for value, decision in ramp if decision == 0]
    if not ones:
        return ramp[-1][0] + RAMP_STEP / 2
    if not zeros:
        return ramp[0][0] - RAMP_STEP / 2
    first_one = min(ones)
    below = [value for value in zeros if value < first_one]
    last_zero = max(below) if below else first_one - RAMP_STEP
    return (first_one + last_zero) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--switch-edge", type=int, default=deck.SWITCH_EDGE,
                        help="first edge of the 125 MHz clock in the calibration (1 calibrates both "
                             "ranges at 125 MHz, 1000 both at 500 MHz)")
    parser.add_argument("--fast-ramp-period-ns", type=float, default=FAST_PERIOD * 1e9,
                        help="clock period of the fast-range ramp (a residual analysis uses 8)")
    parser.add_argument("--raw-mv", type=float, default=None,
                        help="add an input difference that puts each range's raw threshold here")
    args = parser.parse_args()
    info = deck.corner()
    vdd = info["vdd"]

    raw_fast = raw_threshold(info, 0)
    raw_slow = raw_threshold(info, 1)
    added = (0.0, 0.0, 1.0)
    if args.raw_mv is not None:
        # move each raw threshold to the target, then measure it again
        target = args.raw_mv * 1e-3
        added = (raw_fast - target, raw_slow - target, fb.attenuation(info))
        print(f"added_fast_mv = {added[0] * 1e3:.4f}")
        print(f"added_slow_mv = {added[1] * 1e3:.4f}")
        raw_fast = raw_threshold(info, 0, added)
        raw_slow = raw_threshold(info, 1, added)

    # calibrate each range at its own clock unless told, then ramp each range at its own clock
    line = deck.Timeline()
    for _ in range(RESET_CYCLES):
        line.add(SLOW_PERIOD, 0.0, "reset")
    cal = list(zip(deck.add_calibration(line, args.switch_edge), (vdd, 0.0)))
    ramp = [(step - RAMP_HALF) * RAMP_STEP for step in range(2 * RAMP_HALF + 1)]
    fast_period = args.fast_ramp_period_ns * 1e-9
    for _ in range(SETTLE):
        line.add(fast_period, -2e-3, "settle")
    for value in ramp:
        line.add(fast_period, value, "fast")
    slow_at = line.time + 0.5e-9
    for _ in range(SETTLE):
        line.add(SLOW_PERIOD, -2e-3, "settle")
    for value in ramp:
        line.add(SLOW_PERIOD, value, "slow")
    rst = [(18e-9, vdd)]
    text = "* Suklat calibration and residual offset\n" + logic_and_controls(
        info, line, rst, cal, [(slow_at, vdd)], deck.cosim_logic(vdd), added)
    record = deck.run_transient(text, "offset", info, line.time, deck.CALIBRATION_SAVED)
    if record["v(unknown)"].max() > vdd / 2:
        raise MeasureError("the trim logic drove an unknown output")
    cal_end = line.cycles[RESET_CYCLES + deck.CAL_EDGES - 1][0]
    if record["v(done)"][record["time"].searchsorted(cal_end)] < 0.9 * vdd:
        raise MeasureError("done did not rise within the calibration window")
    fast, slow = deck.stored_codes(record, vdd)
    print(f"code_fast = {fast[1] * (1 if fast[0] else -1)}")
    print(f"code_slow = {slow[1] * (1 if slow[0] else -1)}")
    print(f"raw_fast_mv = {raw_fast * 1e3:.4f}")
    print(f"raw_slow_mv = {raw_slow * 1e3:.4f}")
    print(f"residual_fast_mv = {abs(residual(record, vdd, line, 'fast')) * 1e3:.4f}")
    print(f"residual_slow_mv = {abs(residual(record, vdd, line, 'slow')) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, MeasureError) as error:
        print(f"offset_bench: {error}", file=sys.stderr)
        sys.exit(1)
