# ==============================================================================
# search_bench.py  Self-checking bench of the search logic
# ==============================================================================

import random
from itertools import product

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from model.search import (
    CODES,
    DECISIONS,
    ideal,
    landing_code,
    pair_strobes,
    replay,
    search,
    with_offset,
    worst_peak_distance,
)
from search_timing import (
    CLOCK_NS,
    DONE,
    DONE_CLOCK,
    OUTPUTS,
    TRACE_CLOCKS,
    expected_state,
    expected_trace,
    first_difference,
    probe_codes,
    reset_state,
)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

SETTLE_NS    = 5
LATCH_NS     = 2
RESET_CLOCKS = 3
TIMEOUT_US   = 2000

SKEWED_POINTS = ((0, -0.9), (8, 0.0), (16, -0.6), (24, -0.66), (31, -0.7))
PEAK_BOUND    = worst_peak_distance()
RANGE_END     = OUTPUTS.index("range_end")


# ------------------------------------------------------------------------------
# Detector and comparator
# ------------------------------------------------------------------------------

class Comparator:
    """Drives better as the comparator's SR latch does.

    The level of the probe is copied into prev when sample falls and into hold
    when track falls. A strobe in a probe with a sample pulse compares one
    code with itself and leaves a seeded random answer, which the logic must
    ignore. The others answer from the comparator function, with swap read at
    the rising edge of cmp_clk.
    """

    def __init__(self, dut):
        self.dut = dut
        self.prev = None
        self.hold = None
        self.load()
        cocotb.start_soon(self._watch_sample())
        cocotb.start_soon(self._watch_track())
        cocotb.start_soon(self._watch_strobe())

    def load(self, curve=None, answers=None, offset=None, seed=0):
        """A curve for the ideal comparator or one with an offset (V), or pair answers to replay."""
        self.curve = curve
        self.strobes = pair_strobes(answers) if answers is not None else None
        self.offset = offset
        self.seed = seed
        self.restart()

    def restart(self):
        if self.strobes is not None:
            self.compare = replay(self.strobes)
        elif self.offset is not None:
            self.compare = with_offset(self.offset)
        else:
            self.compare = ideal
        self.filler = random.Random(self.seed)
        self.sampled = False

    def reference(self):
        if self.strobes is not None:
            return search(None, replay(self.strobes))
        if self.offset is not None:
            return search(self.curve, with_offset(self.offset))
        return search(self.curve)

    def _level(self):
        return self.curve[int(self.dut.code.value)] if self.curve is not None else None

    async def _watch_sample(self):
        while True:
            await FallingEdge(self.dut.sample)
            self.prev = self._level()
            self.sampled = True

    async def _watch_track(self):
        while True:
            await FallingEdge(self.dut.track)
            self.hold = self._level()

    async def _watch_strobe(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            crossed = str(self.dut.swap.value) == "1"
            if self.sampled:
                answer = self.filler.random() < 0.5
            else:
                answer = self.compare(self.prev, self.hold, crossed)
            self.sampled = False
            await Timer(LATCH_NS, unit="ns")
            self.dut.better.value = int(answer)


# ------------------------------------------------------------------------------
# Running the logic
# ------------------------------------------------------------------------------

def read_outputs(dut):
    values = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        values.append(int(text, 2) if set(text) <= {"0", "1"} else text)
    return tuple(values)


async def start_clock(dut):
    dut.rst_n.value = 0
    dut.better.value = 0
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    await ClockCycles(dut.clk, RESET_CLOCKS)
    return Comparator(dut)


async def release(dut, comparator):
    await FallingEdge(dut.clk)
    await Timer(SETTLE_NS, unit="ns")
    comparator.restart()
    dut.rst_n.value = 1


async def record(dut, clocks=TRACE_CLOCKS):
    trace = []
    for _ in range(clocks):
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        early = read_outputs(dut)
        await FallingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        trace.append((early, read_outputs(dut)))
    return trace


async def fresh_run(dut, comparator):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    await release(dut, comparator)
    return await record(dut)


def check(name, trace, reference, peak=None):
    """Compare one run with the model and return what went wrong."""
    problems = []
    difference = first_difference(trace, expected_trace(reference))
    if difference:
        problems.append(f"{name}: {difference}")

    done_clocks = [clock for clock, (early, _) in enumerate(trace, start=1) if early[DONE] == 1]
    if not done_clocks or done_clocks[0] > DONE_CLOCK:
        problems.append(f"{name}: done not raised by clock {DONE_CLOCK}")
    final = trace[-1][1][0]
    if not isinstance(final, int) or not 0 <= final < CODES:
        problems.append(f"{name}: final code {final!r} out of range")
    if probe_codes(trace) != reference.probes:
        problems.append(f"{name}: probes {probe_codes(trace)}, model {reference.probes}")
    if isinstance(final, int) and final != landing_code(reference.peak):
        problems.append(f"{name}: held code {final}, the step from {reference.peak} gives {landing_code(reference.peak)}")
    flag = trace[-1][1][RANGE_END]
    if flag != int(reference.range_end):
        problems.append(f"{name}: range_end {flag}, model {int(reference.range_end)}")
    if peak is not None:
        distance = min(abs(reference.peak - code) for code in peak)
        if distance > PEAK_BOUND:
            problems.append(f"{name}: search ends at {reference.peak}, {distance} from the peak, bound {PEAK_BOUND}")
        known = known_range_end(peak)
        if known is not None and flag != known:
            problems.append(f"{name}: range_end {flag} with the peak on {peak}")
    return problems


def known_range_end(peak):
    """Flag that a peak on these codes must give, or None next to an end."""
    if all(3 <= code <= CODES - 4 for code in peak):
        return 0
    if all(code in (0, 1, CODES - 2, CODES - 1) for code in peak):
        return 1
    return None


def report(problems, trials):
    for problem in problems:
        cocotb.log.error(problem)
    assert not problems, f"{len(problems)} problems in {trials} trials"


def peak_codes(curve):
    top = max(curve)
    return [code for code, level in enumerate(curve) if level == top]


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def skewed_curve():
    codes, gains = zip(*SKEWED_POINTS)
    return [float(gain) for gain in np.interp(range(CODES), codes, gains)]


def shaped_curve(peak, rise, fall, rise_power, fall_power):
    """Gain in dB that rises to peak and falls after it, with a power-law shape."""
    curve = []
    for code in range(CODES):
        if code <= peak:
            curve.append(-rise * (peak - code) ** rise_power)
        else:
            curve.append(-fall * (code - peak) ** fall_power)
    return curve


def random_curve(rng, top_width=1):
    """Random steps on both sides of a peak, which may be several codes wide."""
    peak = int(rng.integers(0, CODES - top_width + 1))
    rising = np.cumsum(rng.exponential(1.0, peak)[::-1])[::-1]
    falling = np.cumsum(rng.exponential(rng.uniform(0.1, 3.0), CODES - peak - top_width))
    curve = [-float(step) for step in rising] + [0.0] * top_width + [-float(step) for step in falling]
    return curve


def flat_top_curve(first, last, step=5e-3):
    """Detector levels (V) equal from code first to code last, falling by step outside."""
    return [0.8 - step * max(first - code, code - last, 0) for code in range(CODES)]


def sloped_top_curve():
    """Steep sides and a top that rises 0.5 mV a code from 12 to 20 (V)."""
    return [0.8 - 5e-3 * max(12 - code, 0) - 0.5e-3 * (20 - min(max(code, 12), 20))
            - 5e-3 * max(code - 20, 0) for code in range(CODES)]


def close_pair_curve():
    """A pair 2.5 mV apart (codes 7 and 14) on the left of a sharp peak at 16 (V)."""
    codes, levels = zip(*((0, -23e-3), (14, -18e-3), (16, -8e-3), (22, -26e-3), (31, -40e-3)))
    return [0.8 + float(level) for level in np.interp(range(CODES), codes, levels)]


def undecided_decisions(reference):
    pairs = zip(reference.strobes[::2], reference.strobes[1::2])
    return tuple(decision for decision, (straight, crossed) in enumerate(pairs) if straight == crossed)


def single_peaked_curves():
    curves = {"skewed": skewed_curve(), "skewed mirrored": skewed_curve()[::-1]}
    rng = np.random.default_rng(2440)
    for peak in range(CODES):
        rise, fall = rng.uniform(0.01, 0.3, 2)
        rise_power, fall_power = rng.uniform(0.4, 2.5, 2)
        curves[f"peak {peak}"] = shaped_curve(peak, rise, fall, rise_power, fall_power)
    for index in range(48):
        curves[f"random {index}"] = random_curve(rng)
    for index in range(16):
        curves[f"flat top {index}"] = random_curve(rng, top_width=int(rng.integers(2, 5)))
    curves["rising"] = [0.01 * code for code in range(CODES)]
    curves["falling"] = [-0.01 * code for code in range(CODES)]
    return curves


# ------------------------------------------------------------------------------
# Ideal comparator on single-peaked curves
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_skewed_curve(dut):
    comparator = await start_clock(dut)
    curve = skewed_curve()
    comparator.load(curve=curve, seed=1)
    trace = await fresh_run(dut, comparator)
    reference = search(curve)
    problems = check("skewed", trace, reference, peak_codes(curve))
    if reference.peak != 8 or trace[-1][1][0] != landing_code(8):
        problems.append(f"skewed: search ends at {reference.peak}, held code {trace[-1][1][0]}, peak at 8")
    report(problems, 1)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_single_peaked_curves(dut):
    comparator = await start_clock(dut)
    curves = single_peaked_curves()
    problems = []
    for seed, (name, curve) in enumerate(curves.items()):
        comparator.load(curve=curve, seed=seed)
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, search(curve), peak_codes(curve))
    report(problems, len(curves))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_range_end(dut):
    comparator = await start_clock(dut)
    cases = {
        "rising":              ([0.02 * code for code in range(CODES)], 1),
        "falling":             ([-0.02 * code for code in range(CODES)], 1),
        "peak 2, steep fall":  (shaped_curve(2, 0.1, 0.3, 1, 1), 1),
        "peak 2, slow fall":   (shaped_curve(2, 0.1, 0.03, 1, 1), 0),
        "peak 29, slow rise":  (shaped_curve(29, 0.03, 0.1, 1, 1), 0),
        "peak 29, steep rise": (shaped_curve(29, 0.3, 0.1, 1, 1), 1),
        "peak 3":              (shaped_curve(3, 0.1, 0.3, 1, 1), 0),
        "peak 28":             (shaped_curve(28, 0.3, 0.1, 1, 1), 0),
    }
    problems = []
    for seed, (name, (curve, flag)) in enumerate(cases.items()):
        comparator.load(curve=curve, seed=seed)
        trace = await fresh_run(dut, comparator)
        reference = search(curve)
        problems += check(name, trace, reference, peak_codes(curve))
        if trace[-1][1][RANGE_END] != flag or int(reference.range_end) != flag:
            problems.append(f"{name}: range_end {trace[-1][1][RANGE_END]}, model {int(reference.range_end)}, expected {flag}")
    report(problems, len(cases))


# ------------------------------------------------------------------------------
# Comparator offset and dead band
# ------------------------------------------------------------------------------

# Each case lists the decisions whose two strobes agree in the model. Both
# strobes read 0 with a positive offset and 1 with a negative one.
DEAD_BAND_CASES = {
    "flat top 14 to 18, +2 mV":   (flat_top_curve(14, 18), 2e-3, (4, 5)),
    "flat top 14 to 18, -2 mV":   (flat_top_curve(14, 18), -2e-3, (4, 5)),
    "flat top 5 to 26, +2 mV":    (flat_top_curve(5, 26), 2e-3, (0, 1, 2, 3, 4, 5)),
    "flat top 5 to 26, -2 mV":    (flat_top_curve(5, 26), -2e-3, (0, 1, 2, 3, 4, 5)),
    "sloped top, +1 mV":          (sloped_top_curve(), 1e-3, (4, 5)),
    "sloped top, -1 mV":          (sloped_top_curve(), -1e-3, (2, 4)),
    "sloped top, -2 mV":          (sloped_top_curve(), -2e-3, (2, 3, 4, 5)),
    "close pair, -3 mV":          (close_pair_curve(), -3e-3, (1, 3, 5)),
    "close pair, +3 mV":          (close_pair_curve(), 3e-3, (0, 1, 3, 4)),
}


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_dead_band(dut):
    comparator = await start_clock(dut)
    problems = []
    for seed, (name, (curve, offset, undecided)) in enumerate(DEAD_BAND_CASES.items()):
        comparator.load(curve=curve, offset=offset, seed=100 + seed)
        reference = comparator.reference()
        if undecided_decisions(reference) != undecided:
            problems.append(f"{name}: model leaves decisions {undecided_decisions(reference)} undecided, "
                            f"case expects {undecided}")
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, reference)

    # the sloped top at +1 mV ends two codes short of the ideal search
    ideal_end = search(sloped_top_curve()).peak
    offset_end = search(sloped_top_curve(), with_offset(1e-3)).peak
    if (ideal_end, offset_end) != (20, 18):
        problems.append(f"sloped top: searches end at {ideal_end} and {offset_end}, expected 20 and 18")
    report(problems, len(DEAD_BAND_CASES))


# ------------------------------------------------------------------------------
# Comparators that ignore the levels
# ------------------------------------------------------------------------------

async def run_answer_lists(dut, cases):
    comparator = await start_clock(dut)
    problems = []
    for seed, (name, answers) in enumerate(cases.items()):
        comparator.load(answers=answers, seed=seed)
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, comparator.reference())
    report(problems, len(cases))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_stuck_comparator(dut):
    await run_answer_lists(dut, {"stuck at 1": [True] * DECISIONS, "stuck at 0": [False] * DECISIONS})


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_alternating_comparator(dut):
    cases = {
        "alternating from 1": [index % 2 == 0 for index in range(DECISIONS)],
        "alternating from 0": [index % 2 == 1 for index in range(DECISIONS)],
    }
    await run_answer_lists(dut, cases)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_random_comparator(dut):
    cases = {}
    for seed in range(32):
        draw = random.Random(1000 + seed)
        cases[f"random seed {1000 + seed}"] = [draw.random() < 0.5 for _ in range(DECISIONS)]
    await run_answer_lists(dut, cases)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_every_answer_sequence(dut):
    cases = {
        "answers " + "".join(str(int(bit)) for bit in answers): list(answers)
        for answers in product((False, True), repeat=DECISIONS)
    }
    await run_answer_lists(dut, cases)


# ------------------------------------------------------------------------------
# Reset in mid-search
# ------------------------------------------------------------------------------

# Reset is asserted this many clocks after the rising edge before its release:
# in the synchroniser, in the wait, in each half clock of a first probe from
# 8 and of a second probe from 12 (16.2 lies between its two strobes), at and
# after a decision, in the last strobe and after done.
RESET_POINTS = (1.3, 5.6,
                8.2, 9.7, 10.3, 10.6, 11.2, 11.7,
                12.1, 14.3, 14.8, 15.2, 15.7, 16.2, 16.7,
                17.1, 35.4, 60.9, 61.7, 62.3, 64.2)


async def reset_midway(dut, comparator, clocks):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    await release(dut, comparator)
    await Timer(round((clocks * CLOCK_NS - CLOCK_NS / 2 - SETTLE_NS) * 1000), unit="ps")
    before = read_outputs(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    return before, read_outputs(dut)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_reset_mid_search(dut):
    comparator = await start_clock(dut)
    settings = {
        "skewed": {"curve": skewed_curve(), "seed": 7},
        "listed answers": {"answers": [True, False, False, True, True, False], "seed": 8},
        "rising": {"curve": [0.02 * code for code in range(CODES)], "seed": 9},
    }
    problems = []
    trials = 0
    for name, setting in settings.items():
        comparator.load(**setting)
        from_reset = await fresh_run(dut, comparator)
        problems += check(f"{name} from reset", from_reset, comparator.reference())
        for clocks in RESET_POINTS:
            trials += 1
            label = f"{name}, reset at clock {clocks}"
            reference = comparator.reference()
            before, at_reset = await reset_midway(dut, comparator, clocks)
            if before != expected_state(int(clocks), clocks % 1 >= 0.5, reference):
                problems.append(f"{label}: outputs {dict(zip(OUTPUTS, before))} before reset")
            if at_reset != reset_state(reference.probes[0]):
                problems.append(f"{label}: outputs {dict(zip(OUTPUTS, at_reset))} in reset")
            await ClockCycles(dut.clk, RESET_CLOCKS)
            await release(dut, comparator)
            trace = await record(dut)
            difference = first_difference(trace, from_reset)
            if difference:
                problems.append(f"{label}: {difference}")
    report(problems, trials)
