# ==============================================================================
# search_bench.py  Self-checking bench of the search logic
# ==============================================================================

import random
from itertools import product

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from model.search import (
    CODES,
    DECISIONS,
    LANDING_DB,
    PEAK_DECISIONS,
    STROBES,
    ideal,
    landing_rule,
    linear_detector,
    pair_strobes,
    replay,
    search,
    with_offset,
    worst_peak_distance,
)
from search_timing import (
    CLOCK_NS,
    CODE,
    DONE,
    DONE_CLOCK,
    OUTPUTS,
    RANGE_END,
    TRACE_CLOCKS,
    TRACK_EDGES,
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
RELEASE_NS   = 1
RESET_CLOCKS = 3
TIMEOUT_US   = 20000

SKEWED_POINTS = ((0, -0.9), (8, 0.0), (16, -0.6), (24, -0.66), (31, -0.7))
PEAK_BOUND    = worst_peak_distance()
OFFSET_SIGMA  = 1.24e-3


# ------------------------------------------------------------------------------
# Detector and comparator
# ------------------------------------------------------------------------------

class Comparator:
    """Drives better as the comparator's SR latch does.

    The detector follows the code and the attenuator with a lag, so prev and
    hold take the level that the code and atten held over the half clock
    before sample or track fell. The reference probe is lowered by the
    attenuator's step. Each strobe answers from the comparator function, with
    swap read at the rising edge of cmp_clk.
    """

    def __init__(self, dut):
        self.dut = dut
        self.prev = None
        self.hold = None
        self.level = None
        self.load()
        cocotb.start_soon(self._watch_clock())
        cocotb.start_soon(self._watch_sample())
        cocotb.start_soon(self._watch_track())
        cocotb.start_soon(self._watch_strobe())

    def load(self, curve=None, strobes=None, offset=None):
        """A gain curve (dB) for the ideal comparator or one with an offset (V), or strobes to replay."""
        self.curve = curve
        self.strobes = strobes
        self.offset = offset
        self.restart()

    def restart(self):
        if self.strobes is not None:
            self.compare = replay(self.strobes)
        elif self.offset is not None:
            self.compare = with_offset(self.offset)
        else:
            self.compare = ideal

    def reference(self):
        if self.strobes is not None:
            return search(None, replay(self.strobes))
        if self.offset is not None:
            return search(self.curve, with_offset(self.offset))
        return search(self.curve)

    async def _watch_clock(self):
        while True:
            await FallingEdge(self.dut.clk)
            if self.curve is None:
                self.level = None
                continue
            code = int(self.dut.code.value)
            step = LANDING_DB if str(self.dut.atten.value) == "1" else 0.0
            self.level = linear_detector(self.curve[code] - step)

    async def _watch_sample(self):
        while True:
            await FallingEdge(self.dut.sample)
            self.prev = self.level

    async def _watch_track(self):
        while True:
            await FallingEdge(self.dut.track)
            self.hold = self.level

    async def _watch_strobe(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            crossed = str(self.dut.swap.value) == "1"
            answer = self.compare(self.prev, self.hold, crossed)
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
    """Release reset just after a rising edge (E0) and return the edge's time (ns)."""
    await RisingEdge(dut.clk)
    edge = get_sim_time(unit="ns")
    await Timer(RELEASE_NS, unit="ns")
    comparator.restart()
    dut.rst_n.value = 1
    return edge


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


def check(name, trace, reference, curve=None):
    """Compare one run with the model and return what went wrong."""
    problems = []
    difference = first_difference(trace, expected_trace(reference))
    if difference:
        problems.append(f"{name}: {difference}")
    if probe_codes(trace) != reference.probes:
        problems.append(f"{name}: probes {probe_codes(trace)}, model {reference.probes}")

    final = trace[-1][1]
    if final[CODE] != reference.code:
        problems.append(f"{name}: held code {final[CODE]}, model {reference.code}")
    if final[RANGE_END] != int(reference.range_end):
        problems.append(f"{name}: range_end {final[RANGE_END]}, model {int(reference.range_end)}")
    done_clocks = [clock for clock, (early, _) in enumerate(trace, start=1) if early[DONE] == 1]
    if not done_clocks or done_clocks[0] != DONE_CLOCK:
        problems.append(f"{name}: done not raised at edge {DONE_CLOCK}")

    # an ideal comparator on a single peak must land as the rule says
    if curve is not None:
        distance = min(abs(reference.peak - code) for code in peak_codes(curve))
        if distance > PEAK_BOUND:
            problems.append(f"{name}: peak search ends at {reference.peak}, {distance} from the peak")
        if final[CODE] != landing_rule(curve):
            problems.append(f"{name}: held code {final[CODE]}, landing rule {landing_rule(curve)}")
    return problems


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


def sloped_curve(peak, rise, fall):
    """Gain (dB) that rises by `rise` a code to peak and falls by `fall` after it."""
    return [-rise * (peak - code) if code <= peak else -fall * (code - peak) for code in range(CODES)]


def smooth_curve(rng):
    """Single peak with a top of up to ten codes that is flat within 0.05 dB."""
    peak = rng.uniform(2, 29)
    width = rng.uniform(0, 10)
    rise, fall = rng.uniform(0.02, 0.4), rng.uniform(0.01, 0.3)
    power = rng.uniform(1, 2)
    curve = []
    for code in range(CODES):
        distance = abs(code - peak)
        slope = rise if code < peak else fall
        top = 0.05 * min(distance / (width / 2 + 1e-9), 1) ** 2
        curve.append(-float(slope * max(distance - width / 2, 0) ** power + top))
    return curve


def single_peaked_curves():
    """Curves whose levels rise steadily to one peak, so the landing rule holds."""
    curves = {"skewed": skewed_curve()}
    rng = np.random.default_rng(2440)
    for peak in range(CODES):
        rise, fall = rng.uniform(0.02, 0.3, 2)
        curves[f"peak {peak}"] = sloped_curve(peak, float(rise), float(fall))
    curves["rising"] = [0.013 * code for code in range(CODES)]
    curves["falling"] = [-0.013 * code for code in range(CODES)]
    return curves


# ------------------------------------------------------------------------------
# Ideal comparator
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_skewed_curve(dut):
    comparator = await start_clock(dut)
    curve = skewed_curve()
    comparator.load(curve=curve)
    trace = await fresh_run(dut, comparator)
    reference = search(curve)
    problems = check("skewed", trace, reference, curve)
    if (reference.peak, trace[-1][1][CODE]) != (8, 5):
        problems.append(f"skewed: peak {reference.peak}, held code {trace[-1][1][CODE]}, expected 8 and 5")
    report(problems, 1)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_single_peaked_curves(dut):
    comparator = await start_clock(dut)
    curves = single_peaked_curves()
    problems = []
    for name, curve in curves.items():
        comparator.load(curve=curve)
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, search(curve), curve)
    report(problems, len(curves))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_range_end(dut):
    comparator = await start_clock(dut)
    cases = {
        "rising":               ([0.02 * code for code in range(CODES)], 1),
        "falling":              ([-0.02 * code for code in range(CODES)], 1),
        "peak 1":               (sloped_curve(1, 0.3, 0.2), 1),
        "peak 30":              (sloped_curve(30, 0.2, 0.3), 1),
        "peak 7":               (sloped_curve(7, 0.2, 0.1), 0),
        "peak 24":              (sloped_curve(24, 0.1, 0.2), 0),
        "shallow below peak":   (sloped_curve(22, 0.01, 0.2), 1),
        "shallow, window at 0": (sloped_curve(12, 0.01, 0.2), 1),
    }
    problems = []
    for name, (curve, flag) in cases.items():
        comparator.load(curve=curve)
        trace = await fresh_run(dut, comparator)
        reference = search(curve)
        problems += check(name, trace, reference)
        if trace[-1][1][RANGE_END] != flag or int(reference.range_end) != flag:
            problems.append(f"{name}: range_end {trace[-1][1][RANGE_END]}, model {int(reference.range_end)}, "
                            f"expected {flag}")
    report(problems, len(cases))


# ------------------------------------------------------------------------------
# Comparator offset and dead band
# ------------------------------------------------------------------------------

# Each case lists the decisions whose two strobes agree in the model, peak
# decisions 0 to 3 and landing decisions 4 to 7. Both strobes read 0 with a
# positive offset and 1 with a negative one.
DEAD_BAND_CASES = {
    "flat top, +2 mV":             ([0.0 if 4 <= code <= 27 else -1.0 for code in range(CODES)], 2e-3,
                                    (0, 1, 2, 3)),
    "flat top, -2 mV":             ([0.0 if 4 <= code <= 27 else -1.0 for code in range(CODES)], -2e-3,
                                    (0, 1, 2, 3, 4, 5, 6, 7)),
    "landing slope, +1 mV":        (sloped_curve(18, 0.07, 0.3), 1e-3, (5, 6, 7)),
    "landing slope, -1 mV":        (sloped_curve(18, 0.07, 0.3), -1e-3, (5, 7)),
    "landing slope, +2 mV":        (sloped_curve(18, 0.07, 0.3), 2e-3, (0, 1, 2, 3, 4, 5, 6, 7)),
    "landing slope, -2 mV":        (sloped_curve(18, 0.07, 0.3), -2e-3, (2, 3, 5, 6, 7)),
    "steep slope, +1 mV":          (sloped_curve(18, 0.15, 0.3), 1e-3, (6,)),
    "steep slope, -1 mV":          (sloped_curve(18, 0.15, 0.3), -1e-3, (2, 6, 7)),
}


def undecided_decisions(reference):
    return tuple(decision for decision, answer in enumerate(reference.answers) if answer is None)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_dead_band(dut):
    comparator = await start_clock(dut)
    problems = []
    for name, (curve, offset, undecided) in DEAD_BAND_CASES.items():
        comparator.load(curve=curve, offset=offset)
        reference = comparator.reference()
        if undecided_decisions(reference) != undecided:
            problems.append(f"{name}: model leaves decisions {undecided_decisions(reference)} undecided, "
                            f"case expects {undecided}")
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, reference)
    report(problems, len(DEAD_BAND_CASES))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_offset_draws(dut):
    comparator = await start_clock(dut)
    rng = np.random.default_rng(2449)
    problems = []
    trials = 0
    undecided_peak = undecided_landing = 0
    for index in range(40):
        curve = smooth_curve(rng)
        for offset in rng.normal(0.0, OFFSET_SIGMA, 5):
            comparator.load(curve=curve, offset=float(offset))
            reference = comparator.reference()
            undecided_peak += reference.answers[:PEAK_DECISIONS].count(None)
            undecided_landing += reference.answers[PEAK_DECISIONS:].count(None)
            trace = await fresh_run(dut, comparator)
            problems += check(f"curve {index}, offset {offset * 1e3:.2f} mV", trace, reference)
            trials += 1
    if undecided_peak == 0 or undecided_landing == 0:
        problems.append(f"the draws left {undecided_peak} peak and {undecided_landing} landing pairs undecided")
    report(problems, trials)


# ------------------------------------------------------------------------------
# Comparators that ignore the levels
# ------------------------------------------------------------------------------

async def run_strobe_lists(dut, cases):
    comparator = await start_clock(dut)
    problems = []
    for name, strobes in cases.items():
        comparator.load(strobes=strobes)
        trace = await fresh_run(dut, comparator)
        problems += check(name, trace, comparator.reference())
    report(problems, len(cases))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_stuck_comparator(dut):
    await run_strobe_lists(dut, {"stuck at 1": [True] * STROBES, "stuck at 0": [False] * STROBES})


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_alternating_comparator(dut):
    cases = {
        "alternating from 1": [index % 2 == 0 for index in range(STROBES)],
        "alternating from 0": [index % 2 == 1 for index in range(STROBES)],
    }
    await run_strobe_lists(dut, cases)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_random_comparator(dut):
    cases = {}
    for seed in range(64):
        draw = random.Random(1000 + seed)
        cases[f"random seed {1000 + seed}"] = [draw.random() < 0.5 for _ in range(STROBES)]
    await run_strobe_lists(dut, cases)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_every_answer_sequence(dut):
    # every decided sequence, and every peak sequence with undecided pairs
    cases = {}
    for answers in product((False, True), repeat=DECISIONS):
        cases["answers " + "".join(str(int(bit)) for bit in answers)] = pair_strobes(answers)
    for answers in product((False, True, None), repeat=PEAK_DECISIONS):
        if None in answers:
            full = list(answers) + [None, True, None, False]
            cases["answers " + "".join("u" if bit is None else str(int(bit)) for bit in full)] = pair_strobes(full)
    await run_strobe_lists(dut, cases)


# ------------------------------------------------------------------------------
# Edge timing
# ------------------------------------------------------------------------------

class EdgeLog:
    """Times (ns) at which each one-bit output changes, with its new value."""

    def __init__(self, dut, names=("track", "sample", "cmp_clk", "swap", "atten", "az", "done")):
        self.changes = {name: [] for name in names}
        self.tasks = [cocotb.start_soon(self._watch(dut, name)) for name in names]

    async def _watch(self, dut, name):
        signal = getattr(dut, name)
        while True:
            await ValueChange(signal)
            self.changes[name].append((get_sim_time(unit="ns"), str(signal.value)))

    def stop(self):
        for task in self.tasks:
            task.cancel()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_edge_timing(dut):
    comparator = await start_clock(dut)
    curve = sloped_curve(18, 0.07, 0.3)
    comparator.load(curve=curve, offset=1e-3)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    log = EdgeLog(dut)
    edge_zero = await release(dut, comparator)
    await ClockCycles(dut.clk, TRACE_CLOCKS)
    log.stop()
    problems = []

    def at(name, value):
        return [round((time - edge_zero) / CLOCK_NS, 3) for time, level in log.changes[name] if level == value]

    # edges in clocks after E0
    falls = [float(edge) for edge in TRACK_EDGES]
    expected = {
        ("track", "0"):   falls,
        ("track", "1"):   [3.0, 9.0, 15.0, 21.0, 27.0, 32.0, 37.0, 42.0],
        ("cmp_clk", "1"): [x for edge in falls for x in (edge, edge + 1.5)],
        ("cmp_clk", "0"): [x for edge in falls for x in (edge + 0.5, edge + 2)],
        ("swap", "1"):    [edge + 1 for edge in falls],
        ("swap", "0"):    [edge + 2.5 for edge in falls],
        ("atten", "1"):   [25.0, 30.0, 35.0, 40.0],
        ("atten", "0"):   [27.0, 32.0, 37.0, 42.0],
        ("sample", "0"):  [3.0, 9.0, 15.0, 21.0, 27.0, 32.0, 37.0, 42.0],
        ("az", "0"):      [2.5, 8.5, 14.5, 20.5, 26.5, 31.5, 36.5, 41.5],
        ("sample", "1"):  [7.0, 13.0, 19.0, 25.0, 31.0, 36.0, 41.0],
        ("az", "1"):      [7.0, 13.0, 19.0, 25.0, 31.0, 36.0, 41.0],
        ("done", "1"):    [float(DONE_CLOCK)],
    }
    for (name, value), want in expected.items():
        if at(name, value) != want:
            problems.append(f"{name} to {value} at {at(name, value)} clocks after E0, expected {want}")

    # swap keeps half a clock from every edge of cmp_clk
    strobe_edges = [time for time, _ in log.changes["cmp_clk"]]
    for time, _ in log.changes["swap"]:
        nearest = min(abs(time - edge) for edge in strobe_edges)
        if nearest < CLOCK_NS / 2 - 0.01:
            problems.append(f"swap changes {nearest:.2f} ns from an edge of cmp_clk")

    # atten is high exactly while the peak is sampled as the reference
    reference = comparator.reference()
    for start, stop in zip(at("atten", "1"), at("atten", "0")):
        if stop not in at("sample", "0"):
            problems.append(f"atten falls at {stop} clocks, not with sample")
        if int(start) + 1 > stop:
            problems.append(f"atten high from {start} to {stop} clocks")
    trace = await fresh_run(dut, comparator)
    for clock, (early, late) in enumerate(trace, start=1):
        for state in (early, late):
            if state[OUTPUTS.index("atten")] == 1 and state[CODE] != reference.peak:
                problems.append(f"atten high with code {state[CODE]} after edge {clock}, peak {reference.peak}")

    done_ns = at("done", "1")[0] * CLOCK_NS if at("done", "1") else None
    if done_ns is None or done_ns > 1500:
        problems.append(f"done {done_ns} ns after E0, limit 1500 ns")
    report(problems, 1)


# ------------------------------------------------------------------------------
# Reset in mid-search
# ------------------------------------------------------------------------------

# Reset is asserted this many clocks after E0: in the synchroniser, in each
# half clock of the first decision, between the strobes of a later one, in
# the landing's reference and candidate probes, at done and after it.
RESET_POINTS = (1.3, 2.6,
                3.2, 3.7, 4.3, 5.2, 5.7, 6.2, 6.7, 7.1,
                17.7, 25.4, 27.3, 30.6, 34.2, 36.4, 44.8, 45.7,
                46.2, 47.6, 49.1)


async def reset_midway(dut, comparator, clocks):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    await release(dut, comparator)
    await Timer(round((clocks * CLOCK_NS - RELEASE_NS) * 1000), unit="ps")
    before = read_outputs(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    return before, read_outputs(dut)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def test_reset_mid_search(dut):
    comparator = await start_clock(dut)
    settings = {
        "skewed": {"curve": skewed_curve()},
        "listed strobes": {"strobes": pair_strobes([True, False, None, True, False, None, True, None])},
        "rising": {"curve": [0.02 * code for code in range(CODES)]},
    }
    problems = []
    trials = 0
    for name, setting in settings.items():
        comparator.load(**setting)
        from_reset = await fresh_run(dut, comparator)
        reference = comparator.reference()
        problems += check(f"{name} from reset", from_reset, reference)
        for clocks in RESET_POINTS:
            trials += 1
            label = f"{name}, reset at clock {clocks}"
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
