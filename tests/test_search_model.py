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
    consistent_peaks,
    ideal,
    landing_code,
    peak_distances,
    probe_pair,
    replay,
    search,
    worst_peak_distance,
)

SKEWED_POINTS = ((0, -0.9), (8, 0.0), (16, -0.6), (24, -0.66), (31, -0.7))


def skewed_curve():
    codes, gains = zip(*SKEWED_POINTS)
    return list(np.interp(range(CODES), codes, gains))


def swapped(prev, hold):
    return prev > hold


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
    assert result.peak == 8


def test_stuck_comparators():
    high = search(None, replay([True] * DECISIONS))
    assert high.probes == (10, 21, 24, 17, 15, 19, 21, 18, 17, 19, 20, 18)
    assert high.peak == 18
    low = search(None, replay([False] * DECISIONS))
    assert low.probes == (10, 21, 14, 7, 12, 16, 13, 10, 12, 14, 13, 11)
    assert low.peak == 13


def test_monotonic_curves():
    assert search(list(range(CODES))).peak == 30
    assert search(list(range(CODES, 0, -1))).peak == 1


def test_probe_order_alternates():
    for answers in product((False, True), repeat=DECISIONS):
        probes = search(None, replay(answers)).probes
        for decision in range(DECISIONS):
            first, second = probes[2 * decision:2 * decision + 2]
            assert (first < second) == (decision % 2 == 0)


def test_probes_stay_inside():
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, replay(answers))
        assert len(result.probes) == PROBES
        assert all(0 <= code < CODES for code in result.probes + (result.peak, result.code))


def test_function_and_array_curves():
    assert search(lambda code: -abs(code - 20)).peak in (19, 20, 21)
    assert search(np.array(skewed_curve())).peak == 8


# ------------------------------------------------------------------------------
# Comparator polarity
# ------------------------------------------------------------------------------

def test_ideal_comparator_polarity():
    assert ideal(0.1, 0.2) is True
    assert ideal(0.2, 0.1) is False
    assert ideal(0.2, 0.2) is False


def test_second_probe_kept_when_better():
    first_worse = search(None, replay([True] + [False] * (DECISIONS - 1)))
    assert first_worse.probes[2:4] == (24, 17)
    second_worse = search(None, replay([False] * DECISIONS))
    assert second_worse.probes[2:4] == (14, 7)


def test_swapped_sign_misses_the_peak():
    assert search(skewed_curve(), swapped).peak != 8
    rising = list(range(CODES))
    assert search(rising, swapped).peak < 5
    assert search(rising[::-1], swapped).peak > CODES - 6


# ------------------------------------------------------------------------------
# Worst distance from the peak
# ------------------------------------------------------------------------------

def test_worst_peak_distance():
    assert peak_distances() == {0: 64, 1: 66}
    assert worst_peak_distance() == 1


def test_consistent_peaks():
    assert consistent_peaks(search(None, replay([True] * DECISIONS))) == [18, 19]
    assert consistent_peaks(search(None, replay([False] * DECISIONS))) == [12, 13]


def test_every_consistent_peak_is_found():
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, replay(answers))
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
    assert search(None, replay([True] * DECISIONS)).range_end is False
    assert search(None, replay([False] * DECISIONS)).range_end is False


def test_range_end_marks_codes_1_and_30_only():
    flagged = []
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, replay(answers))
        assert result.range_end == (result.peak in (1, 30))
        if result.range_end:
            flagged.append(result.answers)
    assert sorted(flagged) == [(False, True) * 3, (True, False) * 3]


def test_range_end_against_every_consistent_peak():
    always, never = set(), set()
    for answers in product((False, True), repeat=DECISIONS):
        result = search(None, replay(answers))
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
        search(skewed_curve(), lambda prev, hold: answer)


def test_comparator_must_be_callable():
    with pytest.raises(TypeError):
        search(skewed_curve(), True)


def test_ideal_comparator_needs_curve():
    with pytest.raises(ValueError):
        search()


@pytest.mark.parametrize("answers", [[True] * (DECISIONS - 1), [True] * (DECISIONS + 1)])
def test_replay_length_raises(answers):
    with pytest.raises(ValueError):
        replay(answers)


def test_replay_non_boolean_raises():
    with pytest.raises(TypeError):
        replay([True, False, 1, True, False, True])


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
    high = search(None, replay([True] * DECISIONS))
    assert (high.peak, high.code) == (18, 15)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "7", None])
def test_landing_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        landing_code(code)
