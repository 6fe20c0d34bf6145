# ==============================================================================
# search_timing.py  Expected output trace of the search logic
# ==============================================================================

from model.search import PROBES

# ------------------------------------------------------------------------------
# Clock and sequence
# ------------------------------------------------------------------------------

CLOCK_NS     = 31.25
WAIT_CLOCKS  = 8
PROBE_CLOCKS = 4
DONE_CLOCK   = WAIT_CLOCKS + PROBES * PROBE_CLOCKS
TRACE_CLOCKS = DONE_CLOCK + 4

OUTPUTS = ("code", "det_en", "track", "sample", "cmp_clk", "done", "range_end")


def reset_state(first_probe):
    return (first_probe, 1, 0, 0, 0, 0, 0)


def expected_state(clock, late, reference):
    """Outputs after rising edge `clock` counted from the release of reset.

    reference is the model's Search result, and late selects the half period
    after the following falling edge.
    """
    probes = reference.probes
    if clock < WAIT_CLOCKS:
        return reset_state(probes[0])
    if clock >= DONE_CLOCK:
        return (reference.code, int(clock == DONE_CLOCK), 0, 0, 0, 1, int(reference.range_end))

    probe, phase = divmod(clock - WAIT_CLOCKS, PROBE_CLOCKS)
    first = probe % 2 == 0
    track = phase < 3
    sample = first and (phase < 2 or (phase == 2 and not late))
    strobe = phase == 3 and late
    return (probes[probe], 1, int(track), int(sample), int(strobe), 0, 0)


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
    return tuple(trace[WAIT_CLOCKS + PROBE_CLOCKS * probe - 1][0][0] for probe in range(PROBES))
