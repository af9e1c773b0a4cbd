#!/usr/bin/env python3
"""Suklat range change bench: 1 mV decisions after each range change, with large stored codes."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import suklat_deck as deck  # noqa: E402
from suklat_measure import MeasureError, decisions  # noqa: E402

SLOW_PERIOD = deck.SLOW_PERIOD
FAST_PERIOD = deck.FAST_PERIOD
TARGET = 30e-3
OVERDRIVE = 1e-3
LEAD_CYCLES = 6
RANGE_CYCLES = 20
FIRST_JUDGED = 4
# the receiver stops the clock low while it switches to 500 MHz; the range pins move 0.5 ns
# into the low phase, 4 ns before the first fast edge
SWITCH_LOW = 4.5e-9
PIN_DELAY = 0.5e-9
# code search and threshold bisection, each trial reading its last evaluation after the
# operating point (the first lies up to 1 mV off at full code)
# The search leaves side 0 within about 0.5 mV under TARGET, so its window is narrower than that of
# side 1, which also carries twice the comparator's own offset; each resolves under 0.05 mV.
CODE_EVALUATIONS = 2
THRESHOLD_EVALUATIONS = 3
WINDOWS = {0: (TARGET - 1.5e-3, TARGET + 1.5e-3), 1: (-TARGET - 5e-3, -TARGET + 5e-3)}
BISECTIONS = {0: 7, 1: 8}
# stored codes as (fast side, slow side), each magnitude the one that trims TARGET on side 0
CASES = {"same": (0, 0), "opposite": (1, 0)}
CONTROL_PINS = ["short", "slow_a", "side"] + deck.CODE_PINS
RANGES = {"fast": (0, FAST_PERIOD), "slow": (1, SLOW_PERIOD)}


def buffered_controls(sources):
    """Each control pin driven through an sg13g2_buf_1 from the given source."""
    lines = ["* drive the control pins through buffers, as the trim logic's multiplexer does"]
    for pin in CONTROL_PINS:
        lines.append(f"V{pin.upper()} c_{pin} 0 {sources[pin]}")
        lines.append(f"XB{pin.upper()} {pin} c_{pin} vdd 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def search_deck(info, name):
    """Find the magnitude that trims TARGET on side 0, then bisect the threshold of each side."""
    vdd, vcm = info["vdd"], info["vcm"]
    slow, period = RANGES[name]
    sides = sorted({case[slow] for case in CASES.values()})
    sources = {"short": "0", "slow_a": f"{slow * vdd}", "side": "{sidebit*vdd}"}
    for bit, pin in zip(range(7, -1, -1), deck.CODE_PINS):
        sources[pin] = f"{{vdd*(floor(mag/{2 ** bit}) - 2*floor(mag/{2 ** (bit + 1)}))}}"
    code_stop = (CODE_EVALUATIONS + 0.5) * period
    stop = (THRESHOLD_EVALUATIONS + 0.5) * period
    step = period / 100
    text = f"""* Suklat range change: code search and thresholds, {name} range
{deck.header_lines(info)}
.param tclk={period} vtest=0 mag=0 sidebit=0
{deck.fixture(vdd)}
{buffered_controls(sources)}
* hold the input
VINP srcp 0 {{{vcm} + vtest/2}}
VINN srcn 0 {{{vcm} - vtest/2}}

.option method=gear
.save v(q)
.tran 10p {stop:.6e} 0 {step:.6e}
.control

* search the magnitude bit by bit with TARGET held, as a calibration would
alterparam sidebit = 0
alterparam vtest = {TARGET}
let mag = 0
let bit = 128
while bit >= 1
  let trial = mag + bit
  alterparam mag = $&trial
  reset
  tran 10p {code_stop:.6e} 0 {step:.6e}
  meas tran qend find v(q) at={code_stop - 0.1e-9:.6e}
  if qend > {vdd / 2}
    let mag = trial
  end
  destroy all
  let bit = bit/2
end
echo "code_{name} = $&mag"
alterparam mag = $&mag
"""
    for side in sides:
        low, high = WINDOWS[side]
        text += f"""
* bisect the threshold of side {side}
alterparam sidebit = {side}
let lo = {low}
let hi = {high}
let n = 0
while n < {BISECTIONS[side]}
  let mid = (lo + hi)/2
  alterparam vtest = $&mid
  reset
  tran 10p {stop:.6e} 0 {step:.6e}
  meas tran qend find v(q) at={stop - 0.1e-9:.6e}
  if qend > {vdd / 2}
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let vth = (lo + hi)/2
echo "threshold_{name}_{side} = $&vth"
"""
    text += ".endc\n.end\n"
    log = deck.run_ngspice(text, f"search_{name}", info)
    found = {}
    for row in log.splitlines():
        key, _, value = row.partition(" = ")
        if key == f"code_{name}" or key.startswith(f"threshold_{name}_"):
            found[key] = float(value)
    if f"code_{name}" not in found:
        raise deck.BenchError(f"the {name} code search printed no code")
    code = int(found[f"code_{name}"])
    if not 0 < code < 255:
        raise deck.BenchError(f"the {name} code search ended at {code}, the end of the range")
    thresholds = {}
    for side in sides:
        key = f"threshold_{name}_{side}"
        if key not in found:
            raise deck.BenchError(f"the {name} bisection of side {side} printed no threshold")
        thresholds[side] = inside_window(found[key], side)
    return code, thresholds


def inside_window(threshold, side):
    """The bisected threshold, or an error where it ends at its window's edge."""
    low, high = WINDOWS[side]
    margin = (high - low) * 2.0 ** -BISECTIONS[side]
    if not low + margin < threshold < high - margin:
        raise deck.BenchError(f"the threshold of side {side}, {threshold * 1e3:.2f} mV, "
                              "ends at the window's edge")
    return threshold


def build_timeline(thresholds):
    """Slow lead-in, then the fast range and the slow range again, RANGE_CYCLES each.

    thresholds maps each range to its trimmed threshold. Returns the timeline and
    the times at which the range pins move, into fast and back into slow.
    """
    line = deck.Timeline()
    for cycle in range(LEAD_CYCLES):
        sign = 1 if cycle % 2 == 0 else -1
        line.add(SLOW_PERIOD, thresholds["slow"] + sign * OVERDRIVE, "lead")
    changes = []
    for name in ("fast", "slow"):
        changes.append(line.time + PIN_DELAY)
        for cycle in range(1, RANGE_CYCLES + 1):
            sign = 1 if cycle % 2 == 1 else -1
            value = thresholds[name] + sign * OVERDRIVE
            if name == "fast" and cycle == 1:
                line.add(SWITCH_LOW + FAST_PERIOD / 2, value, (name, cycle, sign), low=SWITCH_LOW)
            else:
                line.add(RANGES[name][1], value, (name, cycle, sign))
    return line, changes


def judge(line, record, vdd):
    """Wrong decisions from cycle FIRST_JUDGED on, and the first cycle after which all are right."""
    edges, got = decisions(record["time"], record["v(clk)"], record["v(q)"], record["v(qb)"], vdd)
    if len(edges) != len(line.cycles):
        raise MeasureError(f"{len(edges)} clock edges for {len(line.cycles)} cycles")
    wrong = {"fast": 0, "slow": 0}
    last_wrong = {"fast": 0, "slow": 0}
    for (_, _, _, tag), decision in zip(line.cycles, got):
        if tag == "lead":
            continue
        name, cycle, sign = tag
        if decision != (1 if sign > 0 else 0):
            last_wrong[name] = cycle
            if cycle >= FIRST_JUDGED:
                wrong[name] += 1
    return wrong, {name: last + 1 for name, last in last_wrong.items()}


def run_case(info, case, codes, thresholds):
    """One transient through both range changes with the case's stored codes."""
    vdd, vcm = info["vdd"], info["vcm"]
    fast_side, slow_side = CASES[case]
    range_thresholds = {"fast": thresholds["fast"][fast_side], "slow": thresholds["slow"][slow_side]}
    line, (to_fast, to_slow) = build_timeline(range_thresholds)

    # switch slow_a and the code pins together
    def levels(fast_level, slow_level):
        return deck.step_pwl([(to_fast, fast_level), (to_slow, slow_level)], slow_level)

    sources = {"short": "0", "slow_a": levels(0.0, vdd),
               "side": levels(vdd * fast_side, vdd * slow_side)}
    for bit, pin in zip(range(7, -1, -1), deck.CODE_PINS):
        fast_bit = (codes["fast"] >> bit) & 1
        slow_bit = (codes["slow"] >> bit) & 1
        sources[pin] = levels(vdd * fast_bit, vdd * slow_bit)
    text = f"""* Suklat range change, stored codes on {case} sides
{deck.header_lines(info)}
{deck.fixture(vdd, line.clock_pwl(vdd))}
{buffered_controls(sources)}
* hold each range's input 1 mV either side of its threshold
VPAT pattern 0 {line.input_pwl(line.cycles[0][2])}
BSRCP srcp 0 V = {vcm} + v(pattern)/2
BSRCN srcn 0 V = {vcm} - v(pattern)/2
"""
    record = deck.run_transient(text, f"change_{case}", info, line.time, "v(clk) v(q) v(qb)")
    return judge(line, record, vdd)


def main():
    info = deck.corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        searches = {name: pool.submit(search_deck, info, name) for name in RANGES}
        found = {name: job.result() for name, job in searches.items()}
    codes = {name: code for name, (code, _) in found.items()}
    thresholds = {name: sides for name, (_, sides) in found.items()}
    for name in RANGES:
        print(f"code_{name} = {codes[name]}")
        for side, value in thresholds[name].items():
            print(f"threshold_{name}_side{side}_mv = {value * 1e3:.4f}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case: pool.submit(run_case, info, case, codes, thresholds) for case in CASES}
        results = {case: job.result() for case, job in runs.items()}
    total = 0
    for case, (wrong, valid_from) in results.items():
        for name in ("fast", "slow"):
            direction = "slow_to_fast" if name == "fast" else "fast_to_slow"
            print(f"errors_{case}_{direction} = {wrong[name]}")
            print(f"valid_from_{case}_{direction} = {valid_from[name]}")
            total += wrong[name]
    print(f"errors = {total}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, MeasureError) as error:
        print(f"range_change_bench: {error}", file=sys.stderr)
        sys.exit(1)
