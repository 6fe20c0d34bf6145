# ==============================================================================
# search_timing.py  Expected output trace of the search logic
# ==============================================================================

from model.search import DECISIONS, PROBES

# ------------------------------------------------------------------------------
# Clock and sequence
# ------------------------------------------------------------------------------

CLOCK_NS        = 31.25
WAIT_CLOCKS     = 8
FIRST_CLOCKS    = 4
SECOND_CLOCKS   = 5
DECISION_CLOCKS = FIRST_CLOCKS + SECOND_CLOCKS
DONE_CLOCK      = WAIT_CLOCKS + DECISIONS * DECISION_CLOCKS
TRACE_CLOCKS    = DONE_CLOCK + 4

OUTPUTS = ("code", "det_en", "track", "sample", "cmp_clk", "swap", "done", "range_end")
DONE    = OUTPUTS.index("done")


def reset_state(first_probe):
    return (first_probe, 1, 1, 1, 0, 0, 0, 0)


def probe_start(probe):
    """Rising edge, counted from the release of reset, that applies a probe's code."""
    decision, second = divmod(probe, 2)
    return WAIT_CLOCKS + decision * DECISION_CLOCKS + second * FIRST_CLOCKS


def expected_state(clock, late, reference):
    """Outputs after rising edge `clock` counted from the release of reset.

    reference is the model's Search result, and late selects the half period
    after the following falling edge.
    """
    probes = reference.probes
    if clock < WAIT_CLOCKS:
        return reset_state(probes[0])
    if clock >= DONE_CLOCK:
        return (reference.code, int(clock == DONE_CLOCK), 0, 0, 0, 0, 1, int(reference.range_end))

    decision, offset = divmod(clock - WAIT_CLOCKS, DECISION_CLOCKS)
    second = offset >= FIRST_CLOCKS
    phase = offset - FIRST_CLOCKS if second else offset
    track = phase < 2 or (phase == 2 and not late)
    sample = track and not second
    strobe = (phase == 3 and not late) or (phase == 4 and late)
    swap = phase == 4
    return (probes[2 * decision + second], 1, int(track), int(sample), int(strobe), int(swap), 0, 0)


def expected_trace(reference, clocks=TRACE_CLOCKS):
    """(early, late) output pairs for rising edges 1 to `clocks` after release."""
    if len(reference.probes) != PROBES:
        raise ValueError(f"expected {PROBES} probes, got {len(reference.probes)}")
    return [
        (expected_state(clock, False, reference), expected_state(clock, True, reference))
        for clock in range(1, clocks + 1)
    ]


def first_difference(trace, expected):
    """Describe the first half clock at which two traces differ, or None."""
    for clock, (got, want) in enumerate(zip(trace, expected), start=1):
        for late in (0, 1):
            if got[late] != want[late]:
                edge = f"{clock}.5" if late else f"{clock}"
                return f"after edge {edge}: got {dict(zip(OUTPUTS, got[late]))}, expected {dict(zip(OUTPUTS, want[late]))}"
    if len(trace) != len(expected):
        return f"trace holds {len(trace)} clocks, expected {len(expected)}"
    return None


def probe_codes(trace):
    """Codes applied at the first clock of each probe."""
    return tuple(trace[probe_start(probe) - 1][0][0] for probe in range(PROBES))
