# ==============================================================================
# test_search_model.py  Tests of the Python search
# ==============================================================================

from itertools import product

import numpy as np
import pytest

from model.search import (
    CODES,
    DECISIONS,
    HIGH_END,
    LOW_END,
    PROBES,
    SHARE,
    STROBES,
    consistent_peaks,
    ideal,
    landing_code,
    pair_strobes,
    peak_distances,
    probe_pair,
    replay,
    search,
    with_offset,
    worst_peak_distance,
)

SKEWED_POINTS = ((0, -0.9), (8, 0.0), (16, -0.6), (24, -0.66), (31, -0.7))

# Detector levels (V) with a close pair on the left of a sharp peak at 16
CLOSE_PAIR_POINTS = ((0, -23e-3), (14, -18e-3), (16, -8e-3), (22, -26e-3), (31, -40e-3))


def skewed_curve():
    codes, gains = zip(*SKEWED_POINTS)
    return list(np.interp(range(CODES), codes, gains))


def close_pair_curve():
    codes, levels = zip(*CLOSE_PAIR_POINTS)
    return list(0.8 + np.interp(range(CODES), codes, levels))


def sloped_top_curve():
    """Steep sides and a top that rises 0.5 mV a code from 12 to 20 (V)."""
    return [0.8 - 5e-3 * max(12 - code, 0) - 0.5e-3 * (20 - min(max(code, 12), 20))
            - 5e-3 * max(code - 20, 0) for code in range(CODES)]


def swapped(prev, hold, crossed):
    return hold > prev if crossed else prev > hold


def one_strobe(offset):
    """Single strobe with the offset, read twice: the crossed strobe is its complement."""
    return lambda prev, hold, crossed: (hold > prev + offset) != crossed


def answer_replay(answers):
    return replay(pair_strobes(answers))


def random_curve(rng, top_width=1):
    peak = int(rng.integers(0, CODES - top_width + 1))
    rising = -np.cumsum(rng.exponential(1.0, peak)[::-1])[::-1]
    falling = -np.cumsum(rng.exponential(rng.uniform(0.1, 3.0), CODES - peak - top_width))
    return list(rising) + [0.0] * top_width + list(falling)


def distance_to_top(curve, code):
    top = max(curve)
    return min(abs(code - peak) for peak, level in enumerate(curve) if level == top)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_probe_pair():
    assert probe_pair(0, 31) == (10, 21)
    assert probe_pair(0, 21) == (7, 14)
    assert probe_pair(27, 31) == (28, 30)


def test_skewed_curve():
    result = search(skewed_curve())
    assert result.probes == (10, 21, 14, 7, 5, 9, 11, 8, 7, 9, 10, 8)
    assert result.answers == (False, True, True, True, True, True)
    assert result.strobes == (False, True) + (True, False) * 5
    assert result.undecided == 0
    assert result.peak == 8


def test_stuck_comparators():
    high = search(None, answer_replay([True] * DECISIONS))
    assert high.probes == (10, 21, 24, 17, 15, 19, 21, 18, 17, 19, 20, 18)
    assert high.peak == 18
    low = search(None, answer_replay([False] * DECISIONS))
    assert low.probes == (10, 21, 14, 7, 12, 16, 13, 10, 12, 14, 13, 11)
    assert low.peak == 13


def test_monotonic_curves():
    assert search(list(range(CODES))).peak == 30
    assert search(list(range(CODES, 0, -1))).peak == 1


def test_probe_order_alternates():
    for answers in product((False, True), repeat=DECISIONS):
        probes = search(None, answer_replay(answers)).probes
        for decision in range(DECISIONS):
            first, second = probes[2 * decision:2 * decision + 2]
            assert (first < second) == (decision % 2 == 0)


def test_probes_stay_inside():
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, answer_replay(answers))
        assert len(result.probes) == PROBES
        assert all(0 <= code < CODES for code in result.probes + (result.peak, result.code))


def test_function_and_array_curves():
    assert search(lambda code: -abs(code - 20)).peak in (19, 20, 21)
    assert search(np.array(skewed_curve())).peak == 8


# ------------------------------------------------------------------------------
# Comparator polarity
# ------------------------------------------------------------------------------

def test_ideal_comparator_polarity():
    assert ideal(0.1, 0.2, False) is True
    assert ideal(0.2, 0.1, False) is False
    assert ideal(0.1, 0.2, True) is False
    assert ideal(0.2, 0.1, True) is True
    assert ideal(0.2, 0.2, False) is False
    assert ideal(0.2, 0.2, True) is False


def test_offset_comparator_straight():
    positive = with_offset(1e-3)
    assert positive(0.0, 1.5e-3, False) is True
    assert positive(0.0, 0.5e-3, False) is False
    negative = with_offset(-1e-3)
    assert negative(0.0, -0.5e-3, False) is True
    assert negative(0.0, -1.5e-3, False) is False


def test_offset_comparator_crossed_shares_charge():
    assert SHARE == 0.49
    # 0.49 of 2.1 mV clears 1 mV, 0.49 of 2.0 mV does not
    positive = with_offset(1e-3)
    assert positive(2.1e-3, 0.0, True) is True
    assert positive(2.0e-3, 0.0, True) is False
    assert positive(0.0, 2.1e-3, True) is False
    assert with_offset(1e-3, share=1.0)(1.5e-3, 0.0, True) is True
    negative = with_offset(-1e-3)
    assert negative(0.0, 2.0e-3, True) is True
    assert negative(0.0, 2.1e-3, True) is False


def test_zero_offset_follows_the_ideal_comparator():
    compare = with_offset(0.0)
    for prev, hold in ((0.1, 0.2), (0.2, 0.1), (0.2, 0.2)):
        for crossed in (False, True):
            assert compare(prev, hold, crossed) is ideal(prev, hold, crossed)


def test_second_probe_kept_when_better():
    first_worse = search(None, answer_replay([True] + [False] * (DECISIONS - 1)))
    assert first_worse.probes[2:4] == (24, 17)
    second_worse = search(None, answer_replay([False] * DECISIONS))
    assert second_worse.probes[2:4] == (14, 7)


def test_strobes_combine_into_pair_answers():
    strobes = [True, False, False, True, True, True, False, False, True, False, False, True]
    result = search(None, replay(strobes))
    assert result.strobes == tuple(strobes)
    assert result.answers == (True, False, False, False, True, False)
    assert result.undecided == 2
    assert result.probes[:6] == (10, 21, 24, 17, 22, 26)


def test_pair_strobes():
    assert pair_strobes([True, False] * 3) == [True, False, False, True] * 3
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, answer_replay(answers))
        assert result.answers == answers
        assert result.undecided == 0


def test_swapped_sign_misses_the_peak():
    assert search(skewed_curve(), swapped).peak != 8
    rising = list(range(CODES))
    assert search(rising, swapped).peak < 5
    assert search(rising[::-1], swapped).peak > CODES - 6


# ------------------------------------------------------------------------------
# Comparator offset and dead band
# ------------------------------------------------------------------------------

def test_zero_offset_equals_the_ideal_search():
    curves = [skewed_curve(), close_pair_curve(), sloped_top_curve(), list(range(CODES))]
    rng = np.random.default_rng(2445)
    curves += [list(rng.normal(0.0, 1e-3, CODES)) for _ in range(200)]
    for curve in curves:
        assert search(curve, with_offset(0.0)) == search(curve)


def test_distinct_levels_give_the_single_strobe_search():
    rng = np.random.default_rng(2446)
    for _ in range(200):
        curve = list(rng.normal(0.0, 1e-3, CODES))
        result = search(curve)
        single = search(curve, one_strobe(0.0))
        assert result.undecided == 0
        assert (result.probes, result.answers, result.peak, result.code) == \
            (single.probes, single.answers, single.peak, single.code)


def test_positive_offset_gives_the_single_strobe_answers():
    # Both strobes cannot read 1 with a positive offset, so the pair answer is
    # the straight strobe's, as with a single strobe.
    rng = np.random.default_rng(2447)
    for offset in (1e-3, 3e-3):
        for _ in range(200):
            curve = list(rng.normal(0.0, 3e-3, CODES))
            assert search(curve, with_offset(offset)).answers == search(curve, one_strobe(offset)).answers


def test_close_pair_no_longer_walks_the_search_down():
    # At -3 mV a single strobe read 7 above 14 (2.5 mV apart) at the odd
    # second decision and walked the search down to 8. Both strobes now read 1
    # there, and the pair keeps the first probe, 14.
    curve = close_pair_curve()
    assert curve.index(max(curve)) == 16
    assert search(curve, one_strobe(-3e-3)).peak == 8

    result = search(curve, with_offset(-3e-3))
    assert result.probes == (10, 21, 14, 7, 12, 16, 18, 15, 17, 19, 18, 16)
    assert result.strobes[2:4] == (True, True)
    assert result.answers == (False, False, True, False, False, False)
    assert result.undecided == 3
    assert result.peak == 18

    band = 3e-3 * (1 + 1 / SHARE)
    assert max(curve) - curve[result.peak] <= band


def test_dead_band_keeps_the_first_probe_at_even_and_odd_decisions():
    curve = sloped_top_curve()
    ideal_result = search(curve)
    assert (ideal_result.peak, ideal_result.undecided) == (20, 0)

    # both strobes read 0 at decisions 4 and 5
    low = search(curve, with_offset(1e-3))
    assert low.probes == (10, 21, 24, 17, 15, 19, 21, 18, 17, 19, 18, 16)
    assert low.strobes[8:] == (False,) * 4
    assert low.answers == (True, True, True, True, False, False)
    assert (low.undecided, low.peak, low.code) == (2, 18, 15)

    # both strobes read 1 at decisions 2 to 5
    high = search(curve, with_offset(-2e-3))
    assert high.probes == (10, 21, 24, 17, 15, 19, 16, 13, 15, 17, 16, 14)
    assert high.strobes[4:] == (True,) * 8
    assert high.answers == (True, True) + (False,) * 4
    assert (high.undecided, high.peak, high.code) == (4, 16, 13)


def test_far_offset_leaves_every_pair_undecided():
    curve = sloped_top_curve()
    for offset in (0.1, -0.1):
        result = search(curve, with_offset(offset))
        assert result.undecided == DECISIONS
        assert result.answers == (False,) * DECISIONS
        assert result.peak == 13


# ------------------------------------------------------------------------------
# Worst distance from the peak
# ------------------------------------------------------------------------------

def test_worst_peak_distance():
    assert peak_distances() == {0: 64, 1: 66}
    assert worst_peak_distance() == 1


def test_consistent_peaks():
    assert consistent_peaks(search(None, answer_replay([True] * DECISIONS))) == [18, 19]
    assert consistent_peaks(search(None, answer_replay([False] * DECISIONS))) == [12, 13]


def test_every_consistent_peak_is_found():
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, answer_replay(answers))
        for peak in consistent_peaks(result):
            curve = [-abs(code - peak) * (1.0 if code < peak else 0.37) for code in range(CODES)]
            assert abs(search(curve).peak - peak) <= 1


def test_random_single_peaked_curves():
    rng = np.random.default_rng(2441)
    distances = [distance_to_top(curve, search(curve).peak) for curve in (random_curve(rng) for _ in range(2000))]
    assert max(distances) == worst_peak_distance()


def test_random_flat_topped_curves():
    rng = np.random.default_rng(2442)
    curves = [random_curve(rng, top_width=int(rng.integers(2, 6))) for _ in range(500)]
    assert max(distance_to_top(curve, search(curve).peak) for curve in curves) <= worst_peak_distance()


def test_swapped_sign_breaks_the_bound():
    rng = np.random.default_rng(2443)
    distances = [distance_to_top(curve, search(curve, swapped).peak) for curve in (random_curve(rng) for _ in range(200))]
    assert max(distances) > worst_peak_distance()


# ------------------------------------------------------------------------------
# Peak at an end of the range
# ------------------------------------------------------------------------------

def peaked_curve(peak, rise, fall):
    return [-rise * (peak - code) if code <= peak else -fall * (code - peak) for code in range(CODES)]


def test_monotonic_curves_set_range_end():
    rising = search(list(range(CODES)))
    falling = search(list(range(CODES, 0, -1)))
    assert (rising.peak, rising.range_end) == (HIGH_END, True)
    assert (falling.peak, falling.range_end) == (LOW_END, True)


def test_interior_searches_leave_range_end_clear():
    assert search(skewed_curve()).range_end is False
    assert search(skewed_curve()[::-1]).range_end is False
    assert search(None, answer_replay([True] * DECISIONS)).range_end is False
    assert search(None, answer_replay([False] * DECISIONS)).range_end is False


def test_range_end_marks_codes_1_and_30_only():
    flagged = []
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, answer_replay(answers))
        assert result.range_end == (result.peak in (1, 30))
        if result.range_end:
            flagged.append(result.answers)
    assert sorted(flagged) == [(False, True) * 3, (True, False) * 3]


def test_range_end_against_every_consistent_peak():
    always, never = set(), set()
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, answer_replay(answers))
        for peak in consistent_peaks(result):
            (always if result.range_end else never).add(peak)
    either = always & never
    assert always - either == {0, 1, 30, 31}
    assert never - either == set(range(3, 29))
    assert either == {2, 29}


@pytest.mark.parametrize("peak, rise, fall, flagged", [
    (0, 1.0, 1.0, True), (31, 1.0, 1.0, True), (1, 1.0, 0.1, True), (30, 0.1, 1.0, True),
    (2, 1.0, 3.0, True), (2, 1.0, 0.3, False), (29, 3.0, 1.0, True), (29, 0.3, 1.0, False),
    (3, 1.0, 3.0, False), (28, 3.0, 1.0, False),
])
def test_range_end_next_to_an_end(peak, rise, fall, flagged):
    assert search(peaked_curve(peak, rise, fall)).range_end is flagged


def test_random_interior_peaks_leave_range_end_clear():
    rng = np.random.default_rng(2444)
    curves = [random_curve(rng) for _ in range(2000)]
    for curve in curves:
        peak = curve.index(max(curve))
        if 3 <= peak <= 28:
            assert search(curve).range_end is False
        elif peak in (0, 1, 30, 31):
            assert search(curve).range_end is True


def test_swapped_sign_sets_range_end_on_a_rising_curve():
    assert search(list(range(CODES)), swapped).range_end is True
    assert search(list(range(CODES)), swapped).peak == LOW_END


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("curve", [list(range(CODES - 1)), list(range(CODES + 1)), []])
def test_wrong_length_raises(curve):
    with pytest.raises(ValueError):
        search(curve)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_level_raises(bad):
    curve = skewed_curve()
    curve[5] = bad
    with pytest.raises(ValueError):
        search(curve)


@pytest.mark.parametrize("bad", [None, "0.1", True])
def test_non_numeric_level_raises(bad):
    curve = skewed_curve()
    curve[5] = bad
    with pytest.raises(TypeError):
        search(curve)


def test_text_curve_raises():
    with pytest.raises(TypeError):
        search("0" * CODES)


@pytest.mark.parametrize("answer", [1, 0, None, "yes", 0.5])
def test_non_boolean_answer_raises(answer):
    with pytest.raises(TypeError):
        search(skewed_curve(), lambda prev, hold, crossed: answer)


def test_two_argument_comparator_raises():
    with pytest.raises(TypeError):
        search(skewed_curve(), lambda prev, hold: hold > prev)


def test_comparator_must_be_callable():
    with pytest.raises(TypeError):
        search(skewed_curve(), True)


def test_ideal_comparator_needs_curve():
    with pytest.raises(ValueError):
        search()


@pytest.mark.parametrize("strobes", [[True] * (STROBES - 1), [True] * (STROBES + 1), [True] * DECISIONS])
def test_replay_length_raises(strobes):
    with pytest.raises(ValueError):
        replay(strobes)


def test_replay_non_boolean_raises():
    with pytest.raises(TypeError):
        replay([True, False, 1, True, False, True] * 2)


@pytest.mark.parametrize("answers", [[True] * (DECISIONS - 1), [True] * STROBES])
def test_pair_strobes_length_raises(answers):
    with pytest.raises(ValueError):
        pair_strobes(answers)


def test_pair_strobes_non_boolean_raises():
    with pytest.raises(TypeError):
        pair_strobes([True, False, 1, True, False, True])


@pytest.mark.parametrize("offset", [float("nan"), float("inf"), None, "3m", True])
def test_garbled_offset_raises(offset):
    with pytest.raises(ValueError):
        with_offset(offset)


@pytest.mark.parametrize("share", [0.0, -0.5, 1.5, float("nan")])
def test_share_out_of_range_raises(share):
    with pytest.raises(ValueError):
        with_offset(1e-3, share)


# ------------------------------------------------------------------------------
# Post-search step
# ------------------------------------------------------------------------------

def test_landing_moves_toward_more_capacitance():
    assert landing_code(20) == 15
    assert landing_code(19) == 16
    assert landing_code(31) == 26
    assert landing_code(6) == 3
    assert all(0 <= landing_code(code) <= code for code in range(CODES))


def test_landing_clamps_at_code_zero():
    assert [landing_code(code) for code in range(4)] == [0] * 4


def test_search_holds_the_landing_code():
    result = search(skewed_curve())
    assert result.peak == 8
    assert result.code == landing_code(8) == 5
    high = search(None, answer_replay([True] * DECISIONS))
    assert (high.peak, high.code) == (18, 15)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "7", None])
def test_landing_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        landing_code(code)
