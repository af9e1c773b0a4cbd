"""Suklat trim logic bench."""

import dataclasses
import json
import os

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from suklat_model import BITS, VOTES, Part, Range, trim_search

# the receiver's clocks: 500 MHz for the fast range, 125 MHz for the slow range
FAST_PERIOD = 2000
SLOW_PERIOD = 8000
# the comparator's decision delay, the specification's limit
DECISION_DELAY = 700
# edge after which the receiver runs clk at 125 MHz, counted from the first edge at which cal is
# high; the datasheet allows 86 to 98, and the cases take both ends
SWITCH_EDGE = 92
SWITCH_EDGES = (86, 98)
# a receiver that holds cal switches at SWITCH_EDGE and lowers cal two edges later; one case
# switches late, and one holds cal long after the switch
LATE_SWITCH_EDGE = 150
LONGEST_GAP = 256
# the search starts at edge 3 (two synchroniser stages), and each range takes 9 steps
START_EDGE = 3
RESET_CYCLES = 30
QUIET_CYCLES = 8
LONG_QUIET_CYCLES = 100
# input outside a calibration, where the logic ignores the decisions
IDLE_INPUT = 5e-3

# comparator figures
# Typical figures of the model bench (signoff sim signoff/suklat.toml model --corner typical, on
# the extracted core); keep them in step with it. The delay fields are not used here.
SHARED = dict(sigma_pair=1.78e-3, sigma_latch=1.90e-3, sigma_unit_vt=7.12e-3, sigma_unit_beta=9.13e-3,
              tau=31e-12, t_int=245e-12, g_int=13.7, swing=1.2)
RANGES = {
    "fast": Range(noise=0.417e-3, lsb=0.153e-3, gain=3.27, unit_gm_id=19.4, **SHARED),
    "slow": Range(noise=0.567e-3, lsb=0.155e-3, gain=3.94, unit_gm_id=26.0, **SHARED),
}
NOISE_FREE = {name: dataclasses.replace(rng, noise=0.0) for name, rng in RANGES.items()}
NAMES = ("fast", "slow")
MAGNITUDE = (1 << BITS) - 1

# fixed seeds
NOISY_SEEDS = range(1000, 1240)
NOISE_FREE_SEEDS = range(2000, 2060)
CASE_SEEDS = iter(range(3000, 3100))

PULSE_WIDTHS = (1, 2, 3, 4, 6, 10, 40)
OVERLAP_LEADS = (8, 3, 2, 1)

OUTPUTS = ("short", "slow_a", "side", "d", "done", "code_fast", "code_slow")
WATCHED = ("gated_clk", "state", "count", "votes", "bit_index", "range", "sign_zero",
           "trial_side", "trial", "cal_last", "decided", "code_fast", "code_slow")


def number(value):
    """Unsigned value of a sampled signal, or None while any bit is unknown."""
    text = str(value)
    return int(text, 2) if text and all(bit in "01" for bit in text) else None


def cycles(count):
    return f"{count} cycle" + ("" if count == 1 else "s")


def signed_text(code):
    if code is None:
        return "unknown"
    return f"{'+' if code >> BITS else '-'}{code & MAGNITUDE}"


class Replay:
    """Pre-drawn noise handed back in order, in place of a generator."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)
        self.next = 0

    def normal(self, mean, sigma, count):
        drawn = self.values[self.next:self.next + count]
        self.next += count
        return mean + drawn


class Calibration:
    """One part and the noise of every decision of its calibration, by range, step and cycle."""

    def __init__(self, seed, ranges, step_cycles, gap):
        self.ranges = ranges
        self.part = Part(ranges, seed)
        draw = np.random.default_rng([seed, 1])
        # draw twice a step's cycles and room for a gap that cal holds open, so that a longer
        # step still meets fresh noise
        self.tape = {name: draw.normal(0.0, rng.noise, (BITS + 1, 2 * step_cycles + gap + LONGEST_GAP))
                     for name, rng in ranges.items()}

    def noise(self, name, step, cycle):
        table = self.tape[name]
        return table[step % table.shape[0], cycle % table.shape[1]]

    def shorted_decision(self, name, step, cycle, side, magnitude):
        return int(self.noise(name, step, cycle) > self.part.threshold(name, side, magnitude))

    def expected(self, name, vote_cycles, first_offset=0):
        """Code of the model's search, fed the noise of the cycles the logic votes on.

        The first step's votes come first_offset cycles later, where its code was already set
        before the step began (the slow range's, which the gap selects).
        """
        def threshold(side, magnitude):
            return np.array([self.part.threshold(name, int(side[0]), int(magnitude[0]))])

        columns = [vote_cycles + (first_offset if step == 0 else 0) for step in range(BITS + 1)]
        replay = Replay(np.concatenate([self.tape[name][step, columns[step]] for step in range(BITS + 1)]))
        side, magnitude = trim_search(threshold, self.ranges[name].noise, replay, 1, VOTES)
        return int(side[0]) << BITS | int(magnitude[0])

    def residual(self, name, code):
        return self.part.threshold(name, code >> BITS, code & MAGNITUDE)

    def step_bound(self, name):
        """Largest residual a noise-free search can leave: bit 0, or the widest carry of a bit."""
        weights = self.part.weights[name]
        carries = [weights[bit] - weights[:bit].sum() for bit in range(1, BITS)]
        return self.ranges[name].lsb * max(weights[0], max(carries))


class Bench:

    def __init__(self, dut):
        self.dut = dut
        self.wait = int(dut.WAIT.value)
        self.gap = int(dut.GAP.value)
        self.step_cycles = self.wait + VOTES
        self.search_cycles = 2 * (BITS + 1) * self.step_cycles + self.gap
        # The logic votes at edges WAIT + 1 to WAIT + 5 after a code change, each on the decision
        # that it registered one edge before, which the comparator took one edge before that, so
        # the votes are cycles WAIT - 2 to WAIT + 2 of a code.
        self.vote_cycles = np.arange(self.wait - 2, self.wait - 2 + VOTES)
        self.period = SLOW_PERIOD
        self.switch_edge = SWITCH_EDGE
        self.receiver = None
        self.cal_levels = []
        self.calibration = self.new_calibration()
        self.checks = 0
        self.misses = []
        self.count_unknowns = False
        self.unknowns = 0
        self.transitions = 0
        self.watchers = []
        self.sampled = {}
        self.code = None
        self.step = 0
        self.cycle = 0
        self.short_edges = 0
        self.residuals = {"noisy": {name: [] for name in NAMES},
                          "noise-free": {name: [] for name in NAMES}}

    def new_calibration(self, ranges=RANGES, seed=None):
        return Calibration(next(CASE_SEEDS) if seed is None else seed, ranges, self.step_cycles, self.gap)

    # clock and comparator
    async def drive(self):
        dut = self.dut
        while True:
            decision = self.sample()
            period = self.period
            dut.clk.value = 1
            await Timer(DECISION_DELAY, "ps")
            dut.decision.value = decision
            await Timer(period // 2 - DECISION_DELAY, "ps")
            dut.clk.value = 0
            await Timer(period // 2, "ps")

    def sample(self):
        """Read the outputs just before the rising edge and return the decision taken at it."""
        self.cal_levels.append(int(str(self.dut.cal.value) == "1"))
        values = {name: number(getattr(self.dut, name).value) for name in OUTPUTS}
        self.sampled = values
        if any(value is None for value in values.values()):
            if self.count_unknowns:
                self.unknowns += 1
                if self.unknowns <= 5:
                    print(f"FAIL unknown output at {self.now()} ps: {values}", flush=True)
            return 0

        name = NAMES[values["slow_a"]]
        side, magnitude = values["side"], values["d"]
        if not values["short"]:
            self.code = None
            return self.calibration.part.decide(name, side, magnitude, IDLE_INPUT)

        # follow the steps of the search by the code changes
        code = (values["slow_a"], side, magnitude)
        if code != self.code:
            self.step = 0 if self.code is None or self.code[0] != code[0] else self.step + 1
            self.code, self.cycle = code, 0
        else:
            self.cycle += 1
        self.short_edges += 1
        return self.calibration.shorted_decision(name, self.step, self.cycle, side, magnitude)

    # quiet count
    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            if self.dut.done.value == 1:
                self.transitions += 1
                if self.transitions <= 5:
                    print(f"FAIL {name} changed at {self.now()} ps while done is high", flush=True)

    def open_quiet(self):
        self.watchers = [cocotb.start_soon(self.watch(name)) for name in WATCHED]

    def close_quiet(self):
        for task in self.watchers:
            task.cancel()
        self.watchers = []

    # checks
    def now(self):
        return get_sim_time("ps")

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.misses.append(what)
            print(f"FAIL {what} at {self.now()} ps", flush=True)
        return ok

    def read(self, name):
        return number(getattr(self.dut, name).value)

    def stored(self):
        return {"fast": self.read("code_fast"), "slow": self.read("code_slow")}

    def cleared(self):
        values = {name: self.read(name) for name in OUTPUTS}
        return (values["done"] == 0 and values["short"] == 0 and values["side"] == 0
                and values["d"] == 0 and values["code_fast"] == 0 and values["code_slow"] == 0
                and values["slow_a"] == self.read("slow"))

    # stimulus
    async def edges(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def off_edge(self):
        await FallingEdge(self.dut.clk)
        await Timer(self.period // 4, "ps")

    async def switch_clock(self, hold):
        """Run clk at 500 MHz and make the switch edge the first of a 125 MHz period, as the
        receiver does; where it holds cal, lower cal two edges later.

        Edges count from the first rising edge at which cal is high. The drive loop reads the
        period at each rising edge, so the new one is set at the edge before.
        """
        edge = 0
        while edge < self.switch_edge - 1:
            await RisingEdge(self.dut.clk)
            if edge or self.dut.cal.value == 1:
                edge += 1
        self.period = SLOW_PERIOD
        if hold:
            await self.edges(2)
            await self.off_edge()
            self.dut.cal.value = 0

    def edge_levels(self):
        """cal sampled before each edge of this calibration, edge 1 first (index 0 unused)."""
        first = self.cal_levels.index(1)
        return [None] + self.cal_levels[first:]

    def slow_start_edge(self):
        """Edge at which the slow search starts: GAP edges after the fast code is stored, and
        once both synchroniser stages have seen cal low."""
        levels = self.edge_levels()
        edge = START_EDGE + (BITS + 1) * self.step_cycles + self.gap
        while edge < len(levels) and (levels[edge - 1] or levels[edge - 2]):
            edge += 1
        return edge

    def expected_search_edges(self):
        return self.slow_start_edge() + (BITS + 1) * self.step_cycles - START_EDGE

    async def pulse(self, width):
        await self.off_edge()
        self.dut.cal.value = 1
        await self.edges(width)
        await self.off_edge()
        self.dut.cal.value = 0

    def receive(self, hold=False):
        """Start the receiver's clock plan for a new calibration."""
        if self.receiver is not None:
            self.receiver.cancel()
        self.period = FAST_PERIOD
        self.cal_levels = []
        self.receiver = cocotb.start_soon(self.switch_clock(hold))

    async def start(self, calibration, width=None):
        """Raise cal at 500 MHz: held until after the clock switch, or a pulse of width cycles."""
        self.calibration = calibration
        self.short_edges = 0
        self.receive(hold=width is None)
        if width is None:
            await self.off_edge()
            self.dut.cal.value = 1
        else:
            await self.pulse(width)

    async def wait_short_edges(self, count, limit):
        for _ in range(limit):
            if self.short_edges >= count:
                return True
            await RisingEdge(self.dut.clk)
        return False

    async def wait_done(self, limit=None):
        """Edges until done is sampled high after a search, or None."""
        limit = self.search_cycles + LONGEST_GAP if limit is None else limit
        for edge in range(limit):
            await RisingEdge(self.dut.clk)
            if self.sampled.get("done") == 1 and self.short_edges:
                return edge
        return None

    async def toggle_slow_after(self, count):
        await self.edges(count)
        await self.off_edge()
        self.dut.slow.value = 1 - self.read("slow")

    def check_codes(self, label, kind=None):
        calibration = self.calibration
        stored = self.stored()
        for name in NAMES:
            offset = self.slow_start_edge() - START_EDGE - (BITS + 1) * self.step_cycles
            want = calibration.expected(name, self.vote_cycles, offset if name == "slow" else 0)
            self.check(stored[name] == want, f"{label}: code_{name} {signed_text(stored[name])}, "
                                             f"the model's search {signed_text(want)}")
            if kind is None or stored[name] is None:
                continue
            residual = calibration.residual(name, stored[name])
            self.residuals[kind][name].append(residual / calibration.ranges[name].lsb)
            if kind == "noise-free":
                bound = calibration.step_bound(name)
                self.check(abs(residual) <= bound + 1e-12,
                           f"{label}: {name} residual {residual * 1e3:+.3f} mV beyond the part's widest step "
                           f"{bound * 1e3:.3f} mV")
        expected = self.expected_search_edges()
        self.check(self.short_edges == expected,
                   f"{label}: search of {self.short_edges} cycles, not {expected}")
        self.check(self.read("short") == 0, f"{label}: short low after calibration")

    async def calibrate(self, calibration, label, width=None, kind=None, toggle_at=None):
        if toggle_at is not None:
            cocotb.start_soon(self.toggle_slow_after(toggle_at))
        await self.start(calibration, width)
        done = await self.wait_done()
        self.check(done is not None, f"{label}: done rises")
        self.check_codes(label, kind)

    async def range_change(self, label, toggles=2):
        """Toggle slow and check the stored code drives side and d at once."""
        stored = self.stored()
        for _ in range(toggles):
            await self.off_edge()
            slow = 1 - self.read("slow")
            self.dut.slow.value = slow
            await Timer(1, "ps")
            code = self.stored()[NAMES[slow]]
            drive = None
            if self.read("side") is not None and self.read("d") is not None:
                drive = self.read("side") << BITS | self.read("d")
            self.check(self.read("slow_a") == slow and drive == code,
                       f"{label}: slow {slow} drives {signed_text(drive)}, stored {signed_text(code)}")
        self.check(self.stored() == stored and self.read("done") == 1 and self.read("short") == 0,
                   f"{label}: range change keeps the codes and done, no calibration")

    async def part_run(self, calibration, label, kind, toggle_at=None):
        await self.calibrate(calibration, label, kind=kind, toggle_at=toggle_at)
        await self.edges(1)
        self.open_quiet()
        await self.range_change(label)
        await self.edges(QUIET_CYCLES)
        self.close_quiet()

    # cases
    async def case_reset(self):
        dut = self.dut

        # assert reset between edges
        await Timer(self.period // 3, "ps")
        dut.rst_n.value = 0
        self.count_unknowns = True
        await Timer(1, "ps")
        unknown = [name for name in OUTPUTS if self.read(name) is None]
        if unknown:
            self.unknowns += 1
            print(f"FAIL outputs unknown at once in reset: {', '.join(unknown)}", flush=True)
        self.check(self.cleared(), "reset clears done, short, side, d and codes at once")

        # hold it, then release it off the edge
        await self.edges(RESET_CYCLES)
        self.check(self.cleared(), f"reset holds the outputs clear for {RESET_CYCLES} cycles")
        await FallingEdge(dut.clk)
        await Timer(self.period // 5, "ps")
        dut.rst_n.value = 1
        await self.edges(5)
        self.check(self.cleared(), "outputs clear after reset release")
        print(f"reset: {self.unknowns} samples with unknown outputs", flush=True)

    async def case_parts(self, seeds, ranges, kind):
        misses = len(self.misses)
        for index, seed in enumerate(seeds):
            # start from either range and move slow during every third search
            self.dut.slow.value = index % 2
            toggle_at = 30 + index % 120 if index % 3 == 0 else None
            await self.part_run(self.new_calibration(ranges, seed), f"{kind} part {seed}", kind, toggle_at)
            if (index + 1) % 40 == 0 or index + 1 == len(seeds):
                print(f"{kind} parts: {index + 1}/{len(seeds)} calibrated, "
                      f"{len(self.misses) - misses} misses", flush=True)

    async def case_range_change(self):
        label = "range change"
        await self.calibrate(self.new_calibration(), label)
        await self.edges(1)

        # toggle slow through a long quiet window
        self.open_quiet()
        for _ in range(3):
            await self.range_change(label)
            await self.edges(LONG_QUIET_CYCLES // 3)
        self.close_quiet()
        self.check(self.short_edges == self.expected_search_edges(),
                   f"{label}: no calibration while slow toggles")
        print(f"{label}: {self.transitions} transitions after done so far", flush=True)

    async def case_switch_window(self):
        # a short pulse: the clock must switch inside the window
        for edge in SWITCH_EDGES:
            label = f"clock switched at edge {edge} after a short pulse"
            self.switch_edge = edge
            await self.calibrate(self.new_calibration(), label, width=2)
            print(f"{label}: done", flush=True)

        # cal held: the slow search waits for it to fall after the switch
        label = f"clock switched at edge {LATE_SWITCH_EDGE} with cal held"
        self.switch_edge = LATE_SWITCH_EDGE
        await self.calibrate(self.new_calibration(), label)
        start = self.slow_start_edge()
        self.check(start == LATE_SWITCH_EDGE + 4, f"{label}: slow search starts at edge {start}")
        print(f"{label}: done", flush=True)
        self.switch_edge = SWITCH_EDGE

    async def case_pulse_widths(self):
        for width in PULSE_WIDTHS:
            label = f"cal pulse of {cycles(width)}"
            await self.calibrate(self.new_calibration(), label, width=width)
            print(f"{label}: done", flush=True)

    async def case_long_pulse(self):
        dut = self.dut
        label = "cal held longer than a calibration"
        self.calibration = self.new_calibration()
        self.short_edges = 0

        # hold cal through the search and 60 cycles more
        # The clock switches in the window, but the slow search waits in the gap until cal falls.
        # The done of the last calibration stays high until the search starts, so count from there.
        self.receive(hold=False)
        await self.off_edge()
        dut.cal.value = 1
        done_edges = 0
        for _ in range(self.search_cycles + 60):
            await RisingEdge(dut.clk)
            done_edges += self.short_edges > 0 and self.sampled.get("done") == 1
        await self.off_edge()
        dut.cal.value = 0
        self.check(done_edges == 0, f"{label}: done low from the search on while cal is high "
                                    f"({cycles(done_edges)} high)")

        # expect the slow search once cal falls, then done, and no second search
        slow_edges = (BITS + 1) * self.step_cycles
        rise = await self.wait_done(limit=slow_edges + 8)
        self.check(rise is not None and slow_edges <= rise <= slow_edges + 4,
                   f"{label}: done rises one slow search after cal falls ({rise} edges)")
        self.check_codes(label)
        await self.edges(1)
        self.open_quiet()
        await self.edges(LONG_QUIET_CYCLES)
        self.close_quiet()
        self.check(self.short_edges == self.expected_search_edges(), f"{label}: one search only")
        print(f"{label}: done", flush=True)

    async def case_second_pulse(self):
        for label, pulse_edges in (("second pulse in the fast range", (40,)),
                                   ("second pulse in the gap", (90,)),
                                   ("second pulse in the slow range", (110,)),
                                   ("three pulses during a calibration", (12, 81, 150))):
            await self.start(self.new_calibration(), width=2)

            # pulse cal again at these cycles of the search
            for count in pulse_edges:
                await self.wait_short_edges(count, self.search_cycles)
                await self.pulse(3)
            done = await self.wait_done()
            self.check(done is not None, f"{label}: done rises")
            self.check_codes(label)
            print(f"{label}: done", flush=True)

    async def case_overlap(self):
        dut = self.dut
        for lead in OVERLAP_LEADS:
            label = f"cal pulse rising {cycles(lead)} before the search ends"
            await self.start(self.new_calibration())

            # raise cal before the last search cycle and hold it past the end
            await self.wait_short_edges(self.search_cycles - lead, self.search_cycles + 10)
            await self.off_edge()
            dut.cal.value = 1
            done_edges = 0
            for _ in range(lead + 6):
                await RisingEdge(dut.clk)
                done_edges += self.sampled.get("done") == 1
            await self.off_edge()
            dut.cal.value = 0
            self.check(done_edges == 0, f"{label}: done low while cal is high ({cycles(done_edges)} high)")

            # expect done after cal falls, and the pulse ignored
            rise = await self.wait_done(limit=6)
            self.check(rise is not None and rise <= 4, f"{label}: done rises within 4 cycles of cal falling")
            self.check_codes(label)
            await self.edges(30)
            self.check(self.short_edges == self.expected_search_edges() and self.read("done") == 1,
                       f"{label}: pulse ignored, no second search")
            print(f"{label}: done", flush=True)

    async def case_reset_during(self):
        dut = self.dut
        for label, count in (("reset in the fast search", 60), ("reset in the gap", 90),
                             ("reset in the slow search", 120),
                             ("reset after done", None)):
            await self.start(self.new_calibration())
            if count is None:
                self.check(await self.wait_done() is not None, f"{label}: done rises")
            else:
                await self.wait_short_edges(count, self.search_cycles)

            # assert reset between edges, and stop the receiver's plan with cal low
            await Timer(self.period // 7, "ps")
            dut.rst_n.value = 0
            self.receiver.cancel()
            dut.cal.value = 0
            await Timer(1, "ps")
            self.check(self.cleared(), f"{label}: outputs clear at once")
            await self.edges(3)
            self.check(self.cleared(), f"{label}: outputs held clear")

            # release it and calibrate again
            await self.off_edge()
            dut.rst_n.value = 1
            await self.edges(5)
            await self.calibrate(self.new_calibration(), f"{label}: calibration after it")
            print(f"{label}: done", flush=True)

    def report_residuals(self):
        for kind, by_name in self.residuals.items():
            for name, values in by_name.items():
                if not values:
                    continue
                values = np.asarray(values)
                within = int(np.sum(np.abs(values) <= 1.0))
                print(f"residual {kind} {name}: {values.min():+.2f} to {values.max():+.2f} LSB, "
                      f"rms {np.sqrt(np.mean(values ** 2)):.2f} LSB, {within}/{len(values)} within one LSB",
                      flush=True)


@cocotb.test()
async def logic_bench(dut):
    bench = Bench(dut)
    dut.rst_n.value = 1
    dut.cal.value = 0
    dut.slow.value = 0
    dut.decision.value = 0
    cocotb.start_soon(bench.drive())
    print(f"logic bench: WAIT {bench.wait}, {bench.search_cycles} cycles a search, "
          f"{len(NOISY_SEEDS)} noisy and {len(NOISE_FREE_SEEDS)} noise-free parts", flush=True)

    await bench.case_reset()
    await bench.case_parts(NOISY_SEEDS, RANGES, "noisy")
    await bench.case_parts(NOISE_FREE_SEEDS, NOISE_FREE, "noise-free")
    await bench.case_range_change()
    await bench.case_switch_window()
    await bench.case_pulse_widths()
    await bench.case_long_pulse()
    await bench.case_second_pulse()
    await bench.case_overlap()
    await bench.case_reset_during()

    # report
    bench.report_residuals()
    print(f"checks: {bench.checks}, misses: {len(bench.misses)}", flush=True)
    for miss in bench.misses:
        print(f"miss: {miss}", flush=True)
    figures = {"failures": len(bench.misses), "reset_unknowns": bench.unknowns,
               "transitions_after_done": bench.transitions}
    with open(os.environ["SUKLAT_LOGIC_FIGURES"], "w") as handle:
        json.dump(figures, handle)
