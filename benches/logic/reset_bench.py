# ==============================================================================
# reset_bench.py  Reset test of the search logic
# ==============================================================================

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, ValueChange

from model.search import DECISIONS, pair_strobes, replay, search
from search_timing import CLOCK_NS, OUTPUTS, TRACE_CLOCKS, expected_trace, first_difference, reset_state

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

SETTLE_NS     = 5
LATCH_NS      = 2
RESET_CLOCKS  = 4
MIDWAY_CLOCKS = 35.7
SEED          = 2480
EDGE_ANSWERS  = [True, False] * (DECISIONS // 2)


class Observer:
    """Counts unknown output bits at every change and at every sample."""

    def __init__(self, dut):
        self.dut = dut
        self.unknowns = 0
        self.observations = 0
        for name in OUTPUTS:
            cocotb.start_soon(self._watch(getattr(dut, name)))

    async def _watch(self, signal):
        while True:
            await ValueChange(signal)
            self.count(signal)

    def count(self, signal):
        text = str(signal.value)
        self.observations += 1
        self.unknowns += sum(bit not in "01" for bit in text)
        if set(text) - {"0", "1"}:
            cocotb.log.error(f"{signal._name} is {text}")

    def sample(self):
        values = []
        for name in OUTPUTS:
            signal = getattr(self.dut, name)
            self.count(signal)
            text = str(signal.value)
            values.append(int(text, 2) if set(text) <= {"0", "1"} else text)
        return tuple(values)


async def latch(dut, answers):
    """Comparator latch: unknown until its first strobe, then 0 or 1."""
    queue = iter(pair_strobes(answers))
    while True:
        await RisingEdge(dut.cmp_clk)
        answer = next(queue)
        await Timer(LATCH_NS, unit="ns")
        dut.better.value = int(answer)


async def record(dut, observer, clocks):
    trace = []
    for _ in range(clocks):
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        early = observer.sample()
        await FallingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        trace.append((early, observer.sample()))
    return trace


async def release(dut):
    await FallingEdge(dut.clk)
    await Timer(SETTLE_NS, unit="ns")
    dut.rst_n.value = 1


async def outputs_in_reset(dut, observer):
    """Outputs 1 ps after reset is asserted, with better unknown."""
    dut.rst_n.value = 0
    dut.better.value = "X"
    await Timer(1, unit="ps")
    return observer.sample()


# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_reset_unknowns(dut):
    problems = []
    draw = random.Random(SEED)
    answers = [draw.random() < 0.5 for _ in range(DECISIONS)]
    reference = search(None, replay(pair_strobes(answers)))
    expected = expected_trace(reference)

    # reset before the first clock edge
    dut.rst_n.value = 0
    dut.clk.value = 0
    dut.better.value = "X"
    await Timer(1, unit="ps")
    observer = Observer(dut)
    outputs = observer.sample()
    if outputs != reset_state(reference.probes[0]):
        problems.append(f"outputs {outputs} before the first clock")

    # power-up run
    Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
    await ClockCycles(dut.clk, RESET_CLOCKS)
    strobe_task = cocotb.start_soon(latch(dut, answers))
    await release(dut)
    trace = await record(dut, observer, TRACE_CLOCKS)
    difference = first_difference(trace, expected)
    if difference:
        problems.append(f"power-up run {difference}")

    # reset asserted in the crossed strobe
    strobe_task.cancel()
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    strobe_task = cocotb.start_soon(latch(dut, answers))
    await release(dut)
    await Timer(round((MIDWAY_CLOCKS * CLOCK_NS - CLOCK_NS / 2 - SETTLE_NS) * 1000), unit="ps")
    strobe_task.cancel()
    if (str(dut.cmp_clk.value), str(dut.swap.value)) != ("1", "1"):
        problems.append("cmp_clk or swap low when reset was asserted in mid-search")
    outputs = await outputs_in_reset(dut, observer)
    if outputs != reset_state(reference.probes[0]):
        problems.append(f"outputs {outputs} after reset in mid-search")
    await ClockCycles(dut.clk, RESET_CLOCKS)

    # fresh run after it
    strobe_task = cocotb.start_soon(latch(dut, answers))
    await release(dut)
    trace = await record(dut, observer, TRACE_CLOCKS)
    difference = first_difference(trace, expected)
    if difference:
        problems.append(f"run after the midway reset {difference}")
    strobe_task.cancel()

    # reset after a search that sets range_end
    edge = search(None, replay(pair_strobes(EDGE_ANSWERS)))
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, RESET_CLOCKS)
    strobe_task = cocotb.start_soon(latch(dut, EDGE_ANSWERS))
    await release(dut)
    trace = await record(dut, observer, TRACE_CLOCKS)
    strobe_task.cancel()
    difference = first_difference(trace, expected_trace(edge))
    if difference:
        problems.append(f"run to the end of the range {difference}")
    if not edge.range_end or trace[-1][1][OUTPUTS.index("range_end")] != 1:
        problems.append("range_end not set by a search that ends at the end of the range")
    outputs = await outputs_in_reset(dut, observer)
    if outputs != reset_state(edge.probes[0]):
        problems.append(f"outputs {outputs} after reset with range_end set")

    report_path = os.environ.get("NISCAL_RESET_REPORT")
    if report_path:
        with open(report_path, "w") as report:
            json.dump({"reset_unknowns": observer.unknowns, "observations": observer.observations}, report)

    for problem in problems:
        cocotb.log.error(problem)
    assert observer.unknowns == 0, f"{observer.unknowns} unknown output bits"
    assert not problems, f"{len(problems)} problems"
