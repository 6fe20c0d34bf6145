# ==============================================================================
# search.py  Peak search and landing of the varactor code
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

CODES             = 32
TOP_CODE          = CODES - 1
RESET_CODE        = 10
PEAK_DECISIONS    = 4
LANDING_DECISIONS = 4
DECISIONS         = PEAK_DECISIONS + LANDING_DECISIONS
PROBES            = 2 * DECISIONS
STROBES           = 2 * DECISIONS

# Clocks from the rising edge just ahead of the release of reset to done
CAL_CLOCKS = 46

# The best input match lies where the gain is this far below the peak's, on
# the side of more varactor capacitance (lower codes). The attenuator on the
# LNA output lowers the peak probe by this step to make the reference.
LANDING_DB     = 0.30
LANDING_WINDOW = 16

# The peak search can end on code 3 or 28 only by keeping the same end of the
# range at every decision, so the gain then peaks within a few codes of that
# end or beyond it.
LOW_END  = 3
HIGH_END = TOP_CODE - 3

# Fraction of a probe difference that reaches the second strobe, because the
# cross switch shares the held charge with the comparator's input capacitance.
# Fitted on the closed loops' waveforms of the extracted core (crossed against
# straight strobe over each loop's six decisions): 0.49 at tt and under the
# eight tt seeds, 0.52 at ss_hot, 0.50 at ss_cold, 0.44 at ff_cold. Hand
# analysis had given 0.62 to 0.69.
SHARE = 0.49

# Held level per dB of gain at the detector, from the model bench's detector
# slope of 0.69 at ss_cold with a -30 dBm tone. Levels in dB are turned into
# volts with it, so that a comparator offset is given in volts.
DETECTOR_GAIN = 11.7e-3


@dataclass(frozen=True)
class Search:
    probes:    tuple[int, ...]
    strobes:   tuple[bool, ...]
    answers:   tuple[bool | None, ...]
    peak:      int
    code:      int
    range_end: bool
    undecided: int


# ------------------------------------------------------------------------------
# Comparators and detector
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
    """Strobe outputs that give these pair answers.

    True is a second probe that reads above the first, False one below it,
    and None a pair whose two strobes both read 0.
    """
    answers = list(answers)
    if len(answers) != DECISIONS:
        raise ValueError(f"expected {DECISIONS} answers, got {len(answers)}")
    strobes = []
    for answer in answers:
        if answer is None:
            strobes += [False, False]
        else:
            answer = _checked_answer(answer)
            strobes += [answer, not answer]
    return strobes


def linear_detector(gain_db):
    """Held level (V) for a gain in dB, less a constant that no decision sees."""
    return DETECTOR_GAIN * gain_db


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


def _strobe_pair(compare, prev, hold):
    straight = _checked_answer(compare(prev, hold, False))
    crossed = _checked_answer(compare(prev, hold, True))
    answer = None if straight == crossed else straight
    return straight, crossed, answer


def search(levels=None, comparator=ideal, landing_db=LANDING_DB, detector=linear_detector):
    """Peak search and landing on 32 gain levels (dB), strobe by strobe.

    levels may also be a function of the code. Without levels the comparator
    is called with None for both inputs, which suits replay(). comparator(prev,
    hold, swapped) gives the output at one strobe, with prev and hold in volts
    through detector, and every decision strobes once straight and once
    swapped.
    """
    if not callable(comparator):
        raise TypeError("comparator must be a function of (prev, hold, swapped)")
    if levels is None and comparator is ideal:
        raise ValueError("the ideal comparator needs levels")
    if not callable(detector):
        raise TypeError("detector must be a function of the gain in dB")
    landing_db = _checked_number(landing_db, "landing_db")
    level = _level_function(levels)

    def held(gain_db):
        return None if gain_db is None else detector(gain_db)

    probes, strobes, answers = [], [], []

    # Peak search
    low, high = 0, TOP_CODE
    for decision in range(PEAK_DECISIONS):
        lower, upper = probe_pair(low, high)
        first, second = (lower, upper) if decision % 2 == 0 else (upper, lower)
        straight, crossed, answer = _strobe_pair(comparator, held(level(first)), held(level(second)))
        probes += [first, second]
        strobes += [straight, crossed]
        answers.append(answer)

        # An undecided pair keeps the middle third: two probes that read
        # equal on a single-peaked curve have the peak between them. Over
        # 2000 offsets of 1.24 mV sigma on smooth curves this halved the mean
        # loss of the peak level against keeping the first probe's side.
        if answer is None:
            low, high = lower, upper
            peak = (lower + upper) // 2
            continue
        worse, peak = (first, second) if answer else (second, first)
        if worse == lower:
            low = lower
        else:
            high = upper

    # Landing, a binary search for the reference level below the peak
    reference = None if level(peak) is None else level(peak) - landing_db
    bottom, top = peak - LANDING_WINDOW, peak
    for decision in range(LANDING_DECISIONS):
        middle = (bottom + top) // 2
        candidate = max(middle, 0)
        straight, crossed, answer = _strobe_pair(comparator, held(reference), held(level(candidate)))
        probes += [peak, candidate]
        strobes += [straight, crossed]
        answers.append(answer)

        # an undecided pair reads below in the first and third decisions
        below = decision % 2 == 0 if answer is None else not answer
        if below:
            bottom = middle
        else:
            top = middle

    code = max(bottom, 0)
    never_below = bottom == peak - LANDING_WINDOW
    range_end = peak <= LOW_END or peak >= HIGH_END or never_below
    undecided = answers.count(None)
    return Search(tuple(probes), tuple(strobes), tuple(answers), peak, code, range_end, undecided)


def landing_rule(levels):
    """Code that the landing should hold on a sweep, with an ideal comparator.

    It is the largest code below the ideal search's peak whose level lies
    LANDING_DB or more below the peak's, within the window of 16 codes, and
    else the window's lower end clamped at code 0. The search holds the same
    code wherever the level rises steadily through the window and no code
    lies exactly on the reference, which the ideal comparator leaves
    undecided.
    """
    level = _level_function(levels)
    peak = search(levels).peak
    reference = level(peak) - LANDING_DB
    bottom = max(peak - LANDING_WINDOW, 0)
    for code in range(peak - 1, bottom - 1, -1):
        if level(code) <= reference:
            return code
    return bottom


def _level_function(levels):
    if levels is None:
        return lambda code: None
    if callable(levels):
        return levels
    if isinstance(levels, (str, bytes)) or not isinstance(levels, Sequence | np.ndarray):
        raise TypeError("levels must be 32 numbers or a function of the code")
    levels = list(levels)
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(levels)}")
    for code, value in enumerate(levels):
        if isinstance(value, bool) or not isinstance(value, Real | np.number):
            raise TypeError(f"level at code {code} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"level at code {code} is not finite: {value!r}")
    levels = [float(value) for value in levels]
    return lambda code: levels[code]


# ------------------------------------------------------------------------------
# Worst distance of the peak search
# ------------------------------------------------------------------------------

def peak_answers(answers):
    """Replay answers for the peak search alone, the landing reading above."""
    answers = list(answers)
    if len(answers) != PEAK_DECISIONS:
        raise ValueError(f"expected {PEAK_DECISIONS} answers, got {len(answers)}")
    return replay(pair_strobes(answers + [True] * LANDING_DECISIONS))


def consistent_peaks(result):
    """Peak codes of the strictly single-peaked curves that give these answers."""
    return [peak for peak in range(CODES) if _curve_exists(peak, result)]


def peak_distances():
    """Count every reachable pair of peak and decided answers by final distance.

    Each of the 16 decided answer sequences is replayed with every peak that
    some strictly single-peaked curve could have while giving exactly those
    answers to an ideal comparator. Together the pairs stand for every such
    curve, so the largest key is the exact worst case.
    """
    counts = {}
    for answers in product((False, True), repeat=PEAK_DECISIONS):
        result = search(None, peak_answers(answers))
        for peak in consistent_peaks(result):
            distance = abs(result.peak - peak)
            counts[distance] = counts.get(distance, 0) + 1
    return dict(sorted(counts.items()))


def worst_peak_distance():
    return max(peak_distances())


def _curve_exists(peak, result):
    """True if a curve rising to peak and falling after it gives these answers.

    An edge u -> v reads level(u) < level(v). The inequalities hold together
    unless they close a cycle.
    """
    edges = []
    for code in range(TOP_CODE):
        edges.append((code, code + 1) if code < peak else (code + 1, code))
    for decision in range(PEAK_DECISIONS):
        answer = result.answers[decision]
        if answer is None:
            raise ValueError("an undecided pair has no strict single-peaked curve")
        first, second = result.probes[2 * decision:2 * decision + 2]
        edges.append((first, second) if answer else (second, first))

    reach = [1 << code for code in range(CODES)]
    for start, end in edges:
        reach[start] |= 1 << end
    for middle in range(CODES):
        for code in range(CODES):
            if reach[code] >> middle & 1:
                reach[code] |= reach[middle]
    return not any(reach[end] >> start & 1 for start, end in edges)
