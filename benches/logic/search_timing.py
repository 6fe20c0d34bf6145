# ==============================================================================
# search_timing.py  Expected output trace of the search logic
# ==============================================================================

from model.search import CAL_CLOCKS, DECISIONS, PEAK_DECISIONS, PROBES

# ------------------------------------------------------------------------------
# Clock and sequence
# ------------------------------------------------------------------------------

# Edges are counted from E0, the rising edge just ahead of the release of
# reset, so the state first acts at E3.
CLOCK_NS      = 31.25
FIRST_SAMPLE  = 3
TRACK_CLOCKS  = 2      # from sample falling to track falling
DECIDE_CLOCKS = 2      # from track falling to the decision
FULL_GAP      = 2      # from a decision to the next fall of sample
PIPELINE_GAP  = 1      # the same for the second to fourth landing decisions
DONE_CLOCK    = CAL_CLOCKS
TRACE_CLOCKS  = DONE_CLOCK + 4

OUTPUTS   = ("code", "det_en", "track", "sample", "cmp_clk", "swap", "atten", "done", "range_end", "az")
CODE      = OUTPUTS.index("code")
DONE      = OUTPUTS.index("done")
RANGE_END = OUTPUTS.index("range_end")


def sample_edges():
    """Edge at which sample falls in each decision."""
    edges = [FIRST_SAMPLE]
    for decision in range(1, DECISIONS):
        gap = FULL_GAP if decision <= PEAK_DECISIONS else PIPELINE_GAP
        edges.append(edges[-1] + TRACK_CLOCKS + DECIDE_CLOCKS + gap)
    return edges


SAMPLE_EDGES = sample_edges()
TRACK_EDGES  = [edge + TRACK_CLOCKS for edge in SAMPLE_EDGES]
DECIDE_EDGES = [edge + DECIDE_CLOCKS for edge in TRACK_EDGES]

if DECIDE_EDGES[-1] != DONE_CLOCK:
    raise RuntimeError(f"the sequence ends at edge {DECIDE_EDGES[-1]}, not {DONE_CLOCK}")


def reset_state(first_probe):
    return (first_probe, 1, 0, 1, 0, 0, 0, 0, 0, 1)


def code_changes(reference):
    """(edge, code) for every code step of a search."""
    probes = reference.probes
    changes = []
    for decision in range(DECISIONS):
        if 0 < decision <= PEAK_DECISIONS:
            changes.append((DECIDE_EDGES[decision - 1], probes[2 * decision]))
        elif decision > PEAK_DECISIONS:
            changes.append((TRACK_EDGES[decision - 1] + 1, probes[2 * decision]))
        changes.append((SAMPLE_EDGES[decision], probes[2 * decision + 1]))
    changes.append((DONE_CLOCK, reference.code))
    return sorted(changes)


def expected_state(clock, late, reference):
    """Outputs after rising edge `clock`, or after the falling edge that follows when late.

    reference is the model's Search result.
    """
    if len(reference.probes) != PROBES:
        raise ValueError(f"expected {PROBES} probes, got {len(reference.probes)}")
    code = reference.probes[0]
    for edge, value in code_changes(reference):
        if clock >= edge:
            code = value

    # swap falls half a clock after done, away from the end of the last strobe
    if clock >= DONE_CLOCK:
        swap = int(clock == DONE_CLOCK and not late)
        return (code, int(clock == DONE_CLOCK), 0, 0, 0, swap, 0, 1, int(reference.range_end), 0)

    sample = 1
    track = strobe = swap = atten = 0
    for decision in range(DECISIONS):
        if SAMPLE_EDGES[decision] <= clock < DECIDE_EDGES[decision]:
            sample = 0
        if SAMPLE_EDGES[decision] <= clock < TRACK_EDGES[decision]:
            track = 1
        if clock == TRACK_EDGES[decision] and not late:
            strobe = 1
        if clock == TRACK_EDGES[decision] + 1 and late:
            strobe = 1
        if TRACK_EDGES[decision] + 1 <= clock < TRACK_EDGES[decision] + 2:
            swap = 1
        if clock == TRACK_EDGES[decision] + 2 and not late:
            swap = 1

        # the attenuator is on while the peak is probed as the reference
        if decision == PEAK_DECISIONS and DECIDE_EDGES[decision - 1] <= clock < SAMPLE_EDGES[decision]:
            atten = 1
        if decision > PEAK_DECISIONS and TRACK_EDGES[decision - 1] + 1 <= clock < SAMPLE_EDGES[decision]:
            atten = 1
    # az falls half a clock ahead of sample
    az = int(sample and not (late and clock + 1 in SAMPLE_EDGES))
    return (code, 1, track, sample, strobe, swap, atten, 0, 0, az)


def expected_trace(reference, clocks=TRACE_CLOCKS):
    """(early, late) output pairs for rising edges 1 to `clocks` after release."""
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
    """Codes held just before and just after sample falls in each decision."""
    codes = []
    for edge in SAMPLE_EDGES:
        codes += [trace[edge - 2][1][CODE], trace[edge - 1][0][CODE]]
    return tuple(codes)
