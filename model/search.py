# ==============================================================================
# search.py  Ternary search of the varactor code
# ==============================================================================

import math
from collections.abc import Sequence
from dataclasses import dataclass
from itertools import product
from numbers import Real

import numpy as np

# ------------------------------------------------------------------------------
# Search constants
# ------------------------------------------------------------------------------

CODES      = 32
TOP_CODE   = CODES - 1
DECISIONS  = 6
PROBES     = 2 * DECISIONS
STROBES    = 2 * DECISIONS
RESET_CODE = 10

# Codes stepped down after the search, clamped at code 0: the gain peak lies
# below the best input match in capacitance, so the step moves the held code
# toward the match. At 0.85 Lg the search ends near code 20 and needs five
# codes for its match; an end below 20 at nominal Lg comes from the
# comparator's offset, and three codes keep its gain within 0.5 dB of the best.
SPLIT     = 20
STEP_LOW  = 3
STEP_HIGH = 5

# range_end is set when the search ends on code 1 or 30. Each is reached by
# one answer sequence only, the one that keeps the same end of the range at
# every decision. Under an ideal comparator a gain that rises all the way to
# an end, or peaks on code 0, 1, 30 or 31, always sets it, and a single peak
# from code 3 to 28 never does. A peak on code 2 sets it when code 1 reads
# above code 3, and a peak on 29 when code 30 reads at least as high as code
# 28, because six decisions cannot tell these from a peak beyond the end.
LOW_END  = 1
HIGH_END = TOP_CODE - 1

# Fraction of a probe difference that reaches the second strobe, because the
# cross switch shares the held charge with the comparator's input capacitance.
# Fitted on the closed loops' waveforms of the extracted core (crossed against
# straight strobe over each loop's six decisions): 0.49 at tt and under the
# eight tt seeds, 0.52 at ss_hot, 0.50 at ss_cold, 0.44 at ff_cold. Hand
# analysis had given 0.62 to 0.69.
SHARE = 0.49


@dataclass(frozen=True)
class Search:
    probes:    tuple[int, ...]
    answers:   tuple[bool, ...]
    peak:      int
    code:      int
    range_end: bool
    strobes:   tuple[bool, ...]
    undecided: int


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------

def ideal(prev, hold, swapped):
    """Output at one strobe: hold above prev straight, prev above hold swapped."""
    return prev > hold if swapped else hold > prev


def with_offset(offset, share=SHARE):
    """Comparator with an input offset (V) referred to its negative input.

    Straight it reads hold > prev + offset. Swapped, the cross switch leaves
    share times the difference at its inputs, so it reads
    share * (prev - hold) > offset.
    """
    offset = _checked_number(offset, "offset")
    share = _checked_number(share, "share")
    if not 0 < share <= 1:
        raise ValueError(f"share must lie in (0, 1], not {share!r}")

    def compare(prev, hold, swapped):
        if swapped:
            return share * (prev - hold) > offset
        return hold > prev + offset

    return compare


def replay(strobes):
    """Comparator that gives the listed strobe outputs in order, whatever the levels."""
    strobes = [_checked_answer(strobe) for strobe in strobes]
    if len(strobes) != STROBES:
        raise ValueError(f"expected {STROBES} strobe outputs, got {len(strobes)}")
    queue = iter(strobes)

    def compare(prev, hold, swapped):
        return next(queue)

    return compare


def pair_strobes(answers):
    """Strobe outputs that give these pair answers (True: second probe better)."""
    answers = [_checked_answer(answer) for answer in answers]
    if len(answers) != DECISIONS:
        raise ValueError(f"expected {DECISIONS} answers, got {len(answers)}")
    return [strobe for answer in answers for strobe in (answer, not answer)]


def _checked_answer(answer):
    if isinstance(answer, (bool, np.bool_)):
        return bool(answer)
    raise TypeError(f"a comparator answers True or False, not {answer!r}")


def _checked_number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real | np.number) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def probe_pair(low, high):
    """Lower and upper probe of the interval, each a third in from its end."""
    third = (high - low + 1) // 3
    return low + third, high - third


def search(curve=None, compare=ideal):
    """Run the six decisions on a level curve, a comparator, or both.

    curve is 32 levels (a gain in dB or a detector voltage), or a function of
    the code that returns the level at that probe. Without a curve the
    comparator is called with None for both levels. compare(prev, hold,
    swapped) gives the comparator's output at one strobe, and each decision
    strobes once straight and once swapped.
    """
    if not callable(compare):
        raise TypeError("compare must be a function of (prev, hold, swapped)")
    if curve is None and compare is ideal:
        raise ValueError("the ideal comparator needs a curve")
    level = _level_function(curve)

    low, high = 0, TOP_CODE
    probes, answers, strobes = [], [], []
    undecided = 0
    for decision in range(DECISIONS):
        lower, upper = probe_pair(low, high)
        first, second = (lower, upper) if decision % 2 == 0 else (upper, lower)

        prev = level(first)
        hold = level(second)
        straight = _checked_answer(compare(prev, hold, False))
        crossed = _checked_answer(compare(prev, hold, True))
        probes += [first, second]
        strobes += [straight, crossed]

        # Two equal outputs lie inside the offset's dead band and keep the
        # first probe's side, which alternates with the probe order.
        better = straight and not crossed
        undecided += straight == crossed
        answers.append(better)

        # discard the part beyond the worse probe, which stays in
        worse = first if better else second
        if worse == lower:
            low = lower
        else:
            high = upper

    # The last worse probe sits at one end of the four codes left and is not
    # the peak, so it is dropped and the middle of the other three is taken.
    if worse == low:
        low += 1
    else:
        high -= 1
    peak = (low + high) // 2
    range_end = peak <= LOW_END or peak >= HIGH_END
    return Search(tuple(probes), tuple(answers), peak, landing_code(peak), range_end,
                  tuple(strobes), undecided)


def landing_code(code):
    """Code held after the post-search step from the code the search ended on."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code must be an integer from 0 to {TOP_CODE}, not {code!r}")
    return max(0, code - (STEP_HIGH if code >= SPLIT else STEP_LOW))


def _level_function(curve):
    if curve is None:
        return lambda code: None
    if callable(curve):
        return curve
    if isinstance(curve, (str, bytes)) or not isinstance(curve, Sequence | np.ndarray):
        raise TypeError("curve must be 32 levels or a function of the code")
    levels = list(curve)
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(levels)}")
    for code, value in enumerate(levels):
        if isinstance(value, bool) or not isinstance(value, Real | np.number):
            raise TypeError(f"level at code {code} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"level at code {code} is not finite: {value!r}")
    return lambda code: levels[code]


# ------------------------------------------------------------------------------
# Worst distance from the peak
# ------------------------------------------------------------------------------

def consistent_peaks(result):
    """Peak codes of the strictly single-peaked curves that give these answers."""
    return [peak for peak in range(CODES) if _curve_exists(peak, result)]


def peak_distances():
    """Count every reachable pair of peak and answers by final distance.

    Each of the 64 answer sequences is replayed with every peak that some
    strictly single-peaked curve could have while giving exactly those answers
    to an ideal comparator. Together the pairs stand for every such curve, so
    the largest key is the exact worst case.
    """
    counts = {}
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, replay(pair_strobes(answers)))
        for peak in consistent_peaks(result):
            distance = abs(result.peak - peak)
            counts[distance] = counts.get(distance, 0) + 1
    return dict(sorted(counts.items()))


def worst_peak_distance():
    return max(peak_distances())


def _curve_exists(peak, result):
    """True if a curve rising to peak and falling after it gives these answers.

    An edge u -> v reads level(u) < level(v) when strict and <= when not. The
    inequalities hold together unless a cycle runs through a strict edge.
    """
    edges = []
    for code in range(TOP_CODE):
        edges.append((code, code + 1, True) if code < peak else (code + 1, code, True))
    for decision, better in enumerate(result.answers):
        first, second = result.probes[2 * decision:2 * decision + 2]
        edges.append((first, second, True) if better else (second, first, False))

    reach = [1 << code for code in range(CODES)]
    for start, end, _ in edges:
        reach[start] |= 1 << end
    for middle in range(CODES):
        for code in range(CODES):
            if reach[code] >> middle & 1:
                reach[code] |= reach[middle]
    return not any(strict and reach[end] >> start & 1 for start, end, strict in edges)
