# ==============================================================================
# test_cosim_map.py  Port order of the logic in ngspice d_cosim
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))
from logic_runner import BUILD, ROOT  # noqa: E402
from model.search import replay, search  # noqa: E402
from search_timing import (  # noqa: E402
    DONE,
    DONE_CLOCK,
    OUTPUTS,
    RANGE_END,
    TRACE_CLOCKS,
    expected_trace,
    first_difference,
    reset_state,
)

DECK      = ROOT / "tests" / "cases" / "cosim_map.sp"
SOURCES   = (ROOT / "rtl" / "niscal_cosim.sv", ROOT / "rtl" / "niscal_search.sv")
WORK      = BUILD / "cosim"
THRESHOLD = 0.6
SETTLE    = 5e-9
COLUMNS   = ("time", "v(clk)", "v(rst_n)", "v(c0)", "v(c1)", "v(c2)", "v(c3)", "v(c4)",
             "v(det_en)", "v(track)", "v(sample)", "v(cmp_clk)", "v(swap)", "v(atten)", "v(done)",
             "v(range_end)", "v(az)")

# The strobe outputs that the deck's better waveform gives, in order
STROBES = [True, False, False, True, True, False, False, True,
           True, True, True, False, False, True, False, False]


# ------------------------------------------------------------------------------
# Reading the waveforms
# ------------------------------------------------------------------------------

def read_waveforms(path):
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise ValueError(f"{path} holds {data.shape} values")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, voltage, rising):
    """Times at which a waveform crosses the threshold in one direction."""
    high = voltage > THRESHOLD
    steps = np.flatnonzero((high[1:] != high[:-1]) & (high[1:] == rising))
    edges = []
    for step in steps:
        (v0, v1), (t0, t1) = voltage[step:step + 2], time[step:step + 2]
        edges.append(float(t0 + (THRESHOLD - v0) * (t1 - t0) / (v1 - v0)))
    return edges


def outputs_at(waves, when):
    bits = {name: int(np.interp(when, waves["time"], waves[f"v({name})"]) > THRESHOLD)
            for name in ("c0", "c1", "c2", "c3", "c4") + OUTPUTS[1:]}
    code = sum(bits[f"c{bit}"] << bit for bit in range(5))
    return (code,) + tuple(bits[name] for name in OUTPUTS[1:])


def trace_after_release(waves, clocks):
    release = crossings(waves["time"], waves["v(rst_n)"], rising=True)
    if len(release) != 1:
        raise ValueError(f"expected one release of reset, found {len(release)}")
    rises = [edge for edge in crossings(waves["time"], waves["v(clk)"], rising=True) if edge > release[0]]
    falls = [edge for edge in crossings(waves["time"], waves["v(clk)"], rising=False) if edge > release[0]]
    if len(rises) < clocks or len(falls) < clocks:
        raise ValueError(f"only {len(rises)} clock edges after the release of reset")
    falls = [next(fall for fall in falls if fall > rise) for rise in rises[:clocks]]
    return release[0], [(outputs_at(waves, rise + SETTLE), outputs_at(waves, fall + SETTLE))
                        for rise, fall in zip(rises, falls)]


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def waves():
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    WORK.mkdir(parents=True, exist_ok=True)
    result = WORK / "cosim_map.txt"
    result.unlink(missing_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(WORK / "niscal_cosim.vvp"), *map(str, SOURCES)],
                   check=True, timeout=120)
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=WORK, capture_output=True, text=True, timeout=600)
    (WORK / "cosim_map.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice failed, see {WORK / 'cosim_map.log'}"
    assert "error" not in run.stdout.lower(), f"ngspice reported an error, see {WORK / 'cosim_map.log'}"
    return read_waveforms(result)


def test_sequence_matches_model(waves):
    reference = search(None, replay(STROBES))
    _, trace = trace_after_release(waves, TRACE_CLOCKS)
    assert first_difference(trace, expected_trace(reference)) is None


def test_range_end_rises_with_done(waves):
    reference = search(None, replay(STROBES))
    assert (reference.peak, reference.code, reference.range_end) == (28, 22, True)
    _, trace = trace_after_release(waves, TRACE_CLOCKS)
    flags = [late[RANGE_END] for _, late in trace]
    dones = [late[DONE] for _, late in trace]
    assert flags == dones
    assert flags.index(1) == DONE_CLOCK - 1


def test_reset_state_before_release(waves):
    reference = search(None, replay(STROBES))
    release, _ = trace_after_release(waves, TRACE_CLOCKS)
    for when in np.linspace(SETTLE, release - SETTLE, 8):
        assert outputs_at(waves, when) == reset_state(reference.probes[0])


def test_sequence_shows_bit_order():
    reference = search(None, replay(STROBES))
    codes = list(reference.probes) + [reference.code]
    reversed_codes = [int(f"{code:05b}"[::-1], 2) for code in codes]
    assert reversed_codes != codes
    assert reference.undecided == 2


def test_garbled_waveforms_raise(tmp_path):
    path = tmp_path / "cosim_map.txt"
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(ValueError):
        read_waveforms(path)
    path.write_text(" ".join(COLUMNS) + "\n" + " ".join(["0"] * (len(COLUMNS) - 1)) + "\n")
    with pytest.raises(ValueError):
        read_waveforms(path)
