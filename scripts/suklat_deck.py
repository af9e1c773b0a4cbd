"""Suklat deck writer and runner for the command benches."""

import os
import subprocess

from suklat_measure import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EDGE = 50e-12
VVP = os.path.join(ROOT, "build", "cosim", "suklat_trim.vvp")

CODE_PINS = ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]

# clocks of the two ranges
FAST_PERIOD = 2e-9
SLOW_PERIOD = 8e-9
# Each range is calibrated at its own clock. Edges count from the first rising edge at which cal is
# high: the periods from SWITCH_EDGE on are 125 MHz ones (the datasheet allows 86 to 98), and done has
# risen by edge CAL_EDGES (the slow code is stored at edge 181, done rises at 182).
SWITCH_EDGE = 92
CAL_EDGES = 186
LOGIC_OUT = (["unknown", "done", "short", "slow_a", "side"] + CODE_PINS
             + [f"code_fast{bit}" for bit in range(8, -1, -1)]
             + [f"code_slow{bit}" for bit in range(8, -1, -1)])


class BenchError(Exception):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from missing


class Timeline:
    """Bench clock of changing period, with one input value per cycle.

    Each cycle opens with its reset phase; the rising edge starts at half
    the period, or after a given low time, and the input moves just after
    the falling edge.
    """

    def __init__(self, start=0.0):
        self.cycles = []
        self.lows = []
        self.time = start

    def add(self, period, value, tag=None, low=None):
        self.cycles.append((self.time, period, value, tag))
        self.lows.append(period / 2 if low is None else low)
        self.time += period

    def rising_edges(self):
        return [start + low + EDGE / 2 for (start, _, _, _), low in zip(self.cycles, self.lows)]

    def clock_pwl(self, vdd):
        points = [(0.0, 0.0)]
        for (start, period, _, _), low in zip(self.cycles, self.lows):
            rise = start + low
            points += [(rise, 0.0), (rise + EDGE, vdd), (start + period, vdd),
                       (start + period + EDGE, 0.0)]
        return pwl(points)

    def input_pwl(self, first):
        points = [(0.0, first)]
        previous = first
        for start, _, value, _ in self.cycles:
            if value != previous:
                points += [(start + 2 * EDGE, previous), (start + 3 * EDGE, value)]
                previous = value
        return pwl(points)


def add_calibration(line, switch_edge=SWITCH_EDGE, tag="cal"):
    """Append a calibration's cycles, fast up to the switch edge and slow from it.

    Returns the cal pulse as (rise, fall). cal rises in the low phase before the first edge and,
    as the datasheet asks, is held until the clock has switched: it falls in the low phase before
    edge switch_edge + 2. A calibration at one clock gets a pulse three periods wide.
    """
    first = len(line.cycles)
    for edge in range(1, CAL_EDGES + 1):
        line.add(FAST_PERIOD if edge < switch_edge else SLOW_PERIOD, 0.0, tag)
    start, period, _, _ = line.cycles[first]
    rise = start + period / 4
    if 1 < switch_edge <= CAL_EDGES - 2:
        start, period, _, _ = line.cycles[first + switch_edge + 1]
        return rise, start + period / 4
    return rise, rise + 3 * period


def pwl(points):
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"pwl({body})"


def step_pwl(events, initial):
    """Logic level that steps at the given (time, level) events."""
    points = [(0.0, initial)]
    level = initial
    for time, new in events:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return pwl(points)


def fixture(vdd, clock_source=None):
    """The bench fixture, with its clock source replaced where one is given."""
    path = os.path.join(ROOT, "benches", "suklat_fixture.inc")
    lines = []
    with open(path) as handle:
        for line in handle:
            if clock_source is not None and line.startswith("VCLK "):
                line = f"VCLK clksrc 0 {clock_source}\n"
            lines.append(line)
    return "".join(lines)


def cosim_logic(vdd, wait=None):
    """The trim logic in d_cosim, bridged at vdd/2 with 100 ps output edges."""
    if not os.path.exists(VVP):
        raise BenchError(f"{VVP} is missing: run make first")
    digital_in = "dclk drst_n dcal dslow dq"
    digital_out = " ".join("x_" + name for name in LOGIC_OUT)
    analog_out = " ".join(LOGIC_OUT)
    return f"""
* run the trim logic in d_cosim
AIN [clk rst_n cal slow q] [{digital_in}] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
ATRIM [{digital_in}] [{digital_out}] trim
.model trim d_cosim simulation="ivlng" sim_args=["{VVP}"]
AOUT [{digital_out}] [{analog_out}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100e-12 t_fall=100e-12
"""


def header_lines(info):
    core = os.path.join(ROOT, "cells", "suklat_core.spice")
    return (f".include {info['header']}\n.include {info['netlist']}\n"
            f".include {core}\n")


def run_ngspice(deck_text, name, info):
    """Write the deck into the run folder and run ngspice on one thread."""
    folder = info["dir"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    print(f"running {name} ...", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    for marker in ("Error", "ERROR", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {name}; see {log}")
    return text


CALIBRATION_SAVED = ("v(clk) v(q) v(qb) v(done) v(unknown) " + " ".join(
    f"v(code_fast{bit}) v(code_slow{bit})" for bit in range(9)))


# Largest time step of the long command-bench transients (calibration, patterns and ramps).
# The truncation error holds the step short through each decision, so this only lets it grow
# while the comparator idles between edges. 200 ps in place of 20 ps ran the function bench in
# less than half the time with the same codes and decisions, and left the offset bench's codes
# unchanged (doc/design_notes.rst, CI time on the drawn core). The raw-threshold bisections,
# which read the first decision after the operating point, keep 20 ps.
TMAX = "200p"


def run_transient(text, name, info, stop, saved):
    """Close a deck with one transient that writes the saved nodes, run it, read them back."""
    text += f"""
.option method=gear
.save {saved}
.tran 10p {stop:.6e} 0 {TMAX}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.data {saved}
.endc
.end
"""
    run_ngspice(text, name, info)
    return read_wrdata(os.path.join(info["dir"], f"{name}.data"))


def stored_codes(record, vdd):
    """Codes on the logic's outputs at the end of a run, as (side, magnitude) each."""
    fast = bits_to_code([record[f"v(code_fast{bit})"][-1] for bit in range(8, -1, -1)], vdd)
    slow = bits_to_code([record[f"v(code_slow{bit})"][-1] for bit in range(8, -1, -1)], vdd)
    return fast, slow


def bits_to_code(values, vdd):
    """Sign-magnitude code from analog levels, most significant first."""
    bits = []
    for value in values:
        if value > 0.9 * vdd:
            bits.append(1)
        elif value < 0.1 * vdd:
            bits.append(0)
        else:
            raise BenchError(f"code bit at {value:.3f} V is neither 0 nor 1")
    magnitude = 0
    for bit in bits[1:]:
        magnitude = 2 * magnitude + bit
    return bits[0], magnitude
