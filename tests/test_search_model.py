# ==============================================================================
# test_search_model.py  Tests of the Python search
# ==============================================================================

from itertools import product

import numpy as np
import pytest

from model.search import (
    CAL_CLOCKS,
    CODES,
    DECISIONS,
    DETECTOR_GAIN,
    HIGH_END,
    LANDING_DB,
    LANDING_DECISIONS,
    LOW_END,
    PEAK_DECISIONS,
    PROBES,
    RESET_CODE,
    SHARE,
    STROBES,
    consistent_peaks,
    ideal,
    landing_rule,
    pair_strobes,
    peak_answers,
    peak_distances,
    probe_pair,
    replay,
    search,
    with_offset,
    worst_peak_distance,
)

SKEWED_POINTS = ((0, -0.9), (8, 0.0), (16, -0.6), (24, -0.66), (31, -0.7))


def skewed_curve():
    codes, gains = zip(*SKEWED_POINTS)
    return list(np.interp(range(CODES), codes, gains))


def sloped_curve(peak, rise, fall):
    """Gain (dB) that rises by `rise` a code to peak and falls by `fall` after it."""
    return [-rise * (peak - code) if code <= peak else -fall * (code - peak) for code in range(CODES)]


def swapped(prev, hold, crossed):
    return hold > prev if crossed else prev > hold


def random_curve(rng, top_width=1):
    peak = int(rng.integers(0, CODES - top_width + 1))
    rising = -np.cumsum(rng.exponential(1.0, peak)[::-1])[::-1]
    falling = -np.cumsum(rng.exponential(rng.uniform(0.1, 3.0), CODES - peak - top_width))
    return list(rising) + [0.0] * top_width + list(falling)


def distance_to_top(curve, code):
    top = max(curve)
    return min(abs(code - peak) for peak, level in enumerate(curve) if level == top)


def every_answer_list():
    return product((False, True, None), repeat=DECISIONS)


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

def test_constants():
    assert (CODES, RESET_CODE, PEAK_DECISIONS, LANDING_DECISIONS, DECISIONS) == (32, 10, 4, 4, 8)
    assert (PROBES, STROBES, CAL_CLOCKS, LANDING_DB, SHARE) == (16, 16, 46, 0.30, 0.49)
    assert CAL_CLOCKS * 31.25e-9 <= 1.5e-6


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_probe_pair():
    assert probe_pair(0, 31) == (10, 21)
    assert probe_pair(10, 31) == (17, 24)
    assert probe_pair(10, 21) == (14, 17)
    assert probe_pair(15, 16) == (15, 16)


def test_skewed_curve():
    # the gain rises 0.1125 dB a code to code 8: code 5 lies 0.34 dB below
    # the peak and code 6 0.23 dB
    result = search(skewed_curve())
    assert result.probes == (10, 21, 14, 7, 5, 9, 11, 8) + (8, 0, 8, 4, 8, 6, 8, 5)
    assert result.answers == (False, True, True, True) + (False, False, True, False)
    assert result.undecided == 0
    assert (result.peak, result.code, result.range_end) == (8, 5, False)
    assert landing_rule(skewed_curve()) == 5


def test_known_landing_point():
    # 0.07 dB a code below the peak at 18: code 13 is 0.35 dB down, code 14 0.28
    curve = sloped_curve(18, 0.07, 0.3)
    result = search(curve)
    assert result.peak == 18
    assert result.probes[8::2] == (18,) * LANDING_DECISIONS
    assert result.probes[9::2] == (10, 14, 12, 13)
    assert result.code == landing_rule(curve) == 13


def test_landing_step_sets_the_held_code():
    curve = sloped_curve(18, 0.07, 0.3)
    assert search(curve, landing_db=0.15).code == 15
    assert search(curve, landing_db=0.60).code == 9
    assert search(curve, landing_db=0.0).code == 17


def test_stuck_comparators():
    high = search(None, replay([True, False] * DECISIONS))
    assert high.probes == (10, 21, 24, 17, 15, 19, 21, 18) + (18, 10, 18, 6, 18, 4, 18, 3)
    assert (high.peak, high.code, high.range_end) == (18, 2, True)
    low = search(None, replay([False, True] * DECISIONS))
    assert low.probes == (10, 21, 14, 7, 12, 16, 13, 10) + (13, 5, 13, 9, 13, 11, 13, 12)
    assert (low.peak, low.code, low.range_end) == (13, 12, False)


def test_monotonic_curves():
    rising = search([0.01 * code for code in range(CODES)])
    assert (rising.peak, rising.code, rising.range_end) == (28, 12, True)
    falling = search([-0.01 * code for code in range(CODES)])
    assert (falling.peak, falling.code, falling.range_end) == (3, 0, True)


def test_probe_order():
    for answers in product((False, True), repeat=PEAK_DECISIONS):
        result = search(None, peak_answers(answers))
        for decision in range(PEAK_DECISIONS):
            first, second = result.probes[2 * decision:2 * decision + 2]
            assert (first < second) == (decision % 2 == 0)
        for decision in range(PEAK_DECISIONS, DECISIONS):
            first, second = result.probes[2 * decision:2 * decision + 2]
            assert first == result.peak
            assert second < result.peak or second == 0


def test_probes_stay_inside():
    for answers in every_answer_list():
        result = search(None, replay(pair_strobes(answers)))
        assert len(result.probes) == PROBES
        assert all(0 <= code < CODES for code in result.probes + (result.peak, result.code))
        assert result.peak - 16 <= result.code < result.peak or result.code == 0


def test_function_and_array_curves():
    assert search(lambda code: -abs(code - 20)).peak in (19, 20, 21)
    assert search(np.array(skewed_curve())).code == 5


# ------------------------------------------------------------------------------
# Decisions in both orders
# ------------------------------------------------------------------------------

def test_second_probe_kept_when_better_in_both_orders():
    # first decision, lower probe first: 21 read better keeps 10 to 31
    assert search(None, peak_answers([True, False, False, False])).probes[2:4] == (24, 17)
    assert search(None, peak_answers([False, False, False, False])).probes[2:4] == (14, 7)
    # second decision, upper probe first: 7 read better keeps 0 to 14
    assert search(None, peak_answers([False, True, False, False])).probes[4:6] == (5, 9)
    assert search(None, peak_answers([False, False, False, False])).probes[4:6] == (12, 16)


def test_levels_swapped_between_two_probes_swap_the_answer():
    curve = [0.0] * CODES
    curve[10], curve[21] = -0.5, -0.2
    assert search(curve).answers[0] is True
    curve[10], curve[21] = -0.2, -0.5
    assert search(curve).answers[0] is False


def test_landing_reads_above_and_below():
    # 10, 12 and 13 read below the reference and 14 above it
    result = search(sloped_curve(18, 0.07, 0.3))
    assert result.answers[PEAK_DECISIONS:] == (False, True, False, False)


def test_swapped_sign_misses_the_peak():
    assert search(skewed_curve(), swapped).peak != 8
    rising = [0.01 * code for code in range(CODES)]
    assert search(rising, swapped).peak == LOW_END


# ------------------------------------------------------------------------------
# Comparator models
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
    # 0.49 of 2.1 mV clears 1 mV, 0.49 of 2.0 mV does not
    positive = with_offset(1e-3)
    assert positive(2.1e-3, 0.0, True) is True
    assert positive(2.0e-3, 0.0, True) is False
    assert positive(0.0, 2.1e-3, True) is False
    assert with_offset(1e-3, share=1.0)(1.5e-3, 0.0, True) is True
    negative = with_offset(-1e-3)
    assert negative(0.0, 2.0e-3, True) is True
    assert negative(0.0, 2.1e-3, True) is False


def test_offset_is_in_volts_of_held_level():
    # 1 mV of offset is 0.085 dB at 11.7 mV/dB: 0.1 dB clears it, 0.07 dB does not
    assert DETECTOR_GAIN == 11.7e-3
    for difference, answer in ((0.1, True), (0.07, None)):
        curve = [0.0] * CODES
        curve[21] = difference
        assert search(curve, with_offset(1e-3)).answers[0] is answer


def test_zero_offset_equals_the_ideal_search():
    curves = [skewed_curve(), sloped_curve(18, 0.07, 0.3), [0.01 * code for code in range(CODES)]]
    rng = np.random.default_rng(2445)
    curves += [list(rng.normal(0.0, 0.1, CODES)) for _ in range(200)]
    for curve in curves:
        assert search(curve, with_offset(0.0)) == search(curve)


# ------------------------------------------------------------------------------
# Dead band
# ------------------------------------------------------------------------------

def test_undecided_peak_pair_keeps_the_middle_third():
    result = search(None, replay([False] * STROBES))
    assert result.probes[:8] == (10, 21, 17, 14, 15, 16, 16, 15)
    assert result.peak == 15
    both_high = search(None, replay([True] * STROBES))
    assert both_high.probes[:8] == result.probes[:8]


def test_undecided_landing_pairs_alternate():
    # below, above, below, above: P - 8, P - 4, P - 6, P - 5, held P - 6
    result = search(None, replay([False] * STROBES))
    assert result.probes[9::2] == (7, 11, 9, 10)
    assert (result.code, result.undecided, result.range_end) == (9, 8, False)


def test_flat_top_is_undecided_in_the_peak_search():
    curve = [0.0 if 4 <= code <= 27 else -1.0 for code in range(CODES)]
    result = search(curve)
    assert result.answers[:PEAK_DECISIONS] == (None,) * PEAK_DECISIONS
    assert result.peak == 15
    # every candidate reads 1 dB down or level with the peak
    assert result.code == 3


def test_offset_dead_band_in_the_landing():
    # 0.07 dB a code, so a candidate within about 0.25 dB of the reference
    # leaves its pair undecided at 1 mV of either sign. The peak pairs, 0.34
    # dB and more apart, are decided.
    curve = sloped_curve(18, 0.07, 0.3)
    positive = search(curve, with_offset(1e-3))
    assert positive.answers == (False, False, True, False) + (False, None, None, None)
    assert positive.probes[9::2] == (10, 14, 12, 13)
    assert (positive.peak, positive.code) == (18, 12)
    negative = search(curve, with_offset(-1e-3))
    assert negative.answers[PEAK_DECISIONS:] == (False, None, False, None)
    assert (negative.peak, negative.code) == (18, 12)
    assert landing_rule(curve) == 13


def test_far_offset_leaves_every_pair_undecided():
    for offset in (0.1, -0.1):
        result = search(skewed_curve(), with_offset(offset))
        assert result.undecided == DECISIONS
        assert (result.peak, result.code) == (15, 9)


# ------------------------------------------------------------------------------
# Worst distance of the peak search
# ------------------------------------------------------------------------------

def test_worst_peak_distance():
    assert peak_distances() == {0: 16, 1: 32, 2: 32, 3: 2}
    assert worst_peak_distance() == 3


def test_random_single_peaked_curves():
    rng = np.random.default_rng(2441)
    curves = [random_curve(rng) for _ in range(2000)]
    distances = [distance_to_top(curve, search(curve).peak) for curve in curves]
    assert max(distances) == worst_peak_distance()


def test_random_flat_topped_curves():
    rng = np.random.default_rng(2442)
    curves = [random_curve(rng, top_width=int(rng.integers(2, 6))) for _ in range(500)]
    assert max(distance_to_top(curve, search(curve).peak) for curve in curves) <= worst_peak_distance()


def test_swapped_sign_breaks_the_bound():
    rng = np.random.default_rng(2443)
    curves = [random_curve(rng) for _ in range(200)]
    assert max(distance_to_top(curve, search(curve, swapped).peak) for curve in curves) > worst_peak_distance()


def test_every_consistent_peak_is_found():
    for answers in product((False, True), repeat=PEAK_DECISIONS):
        for peak in consistent_peaks(search(None, peak_answers(answers))):
            curve = sloped_curve(peak, 1.0, 0.37)
            assert abs(search(curve).peak - peak) <= worst_peak_distance()


# ------------------------------------------------------------------------------
# Landing rule
# ------------------------------------------------------------------------------

def test_search_holds_the_landing_rule_on_steady_slopes():
    for peak in range(CODES):
        for rise in (0.03, 0.07, 0.13, 0.21):
            curve = sloped_curve(peak, rise, 0.1)
            assert search(curve).code == landing_rule(curve)


def test_landing_rule_takes_the_largest_code_below_the_reference():
    curve = sloped_curve(18, 0.07, 0.3)
    curve[9] = -0.1
    assert landing_rule(curve) == 13
    curve[17] = -1.0
    assert landing_rule(curve) == 17


def test_landing_rule_window_ends():
    # a level that stays within 0.3 dB of the peak over the window
    assert landing_rule(sloped_curve(24, 0.01, 0.3)) == 7
    assert search(sloped_curve(24, 0.01, 0.3)).code == 7
    assert landing_rule(sloped_curve(8, 0.01, 0.3)) == 0


# ------------------------------------------------------------------------------
# Peak at an end of the range
# ------------------------------------------------------------------------------

def test_range_end_against_every_consistent_peak():
    always, never = set(), set()
    for answers in product((False, True), repeat=PEAK_DECISIONS):
        result = search(None, peak_answers(answers))
        at_end = result.peak <= LOW_END or result.peak >= HIGH_END
        for peak in consistent_peaks(result):
            (always if at_end else never).add(peak)
    either = always & never
    assert always - either == {0, 1, 2, 3, 28, 29, 30, 31}
    assert never - either == set(range(6, 26))
    assert either == {4, 5, 26, 27}


def test_range_end_marks_codes_3_and_28_only():
    for answers in every_answer_list():
        result = search(None, replay(pair_strobes(answers)))
        if result.peak in (LOW_END, HIGH_END):
            assert result.range_end
        assert LOW_END <= result.peak <= HIGH_END


def test_range_end_when_the_landing_never_reads_below():
    assert search(sloped_curve(24, 0.01, 0.3)).range_end is True
    assert search(sloped_curve(18, 0.07, 0.3)).range_end is False
    # every landing pair read above
    answers = [True, False, False, False] + [True] * LANDING_DECISIONS
    result = search(None, replay(pair_strobes(answers)))
    assert (result.peak, result.code, result.range_end) == (23, 7, True)


def test_interior_searches_leave_range_end_clear():
    assert search(skewed_curve()).range_end is False
    assert search(skewed_curve()[::-1]).range_end is False


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("curve", [list(range(CODES - 1)), list(range(CODES + 1)), []])
def test_wrong_length_raises(curve):
    with pytest.raises(ValueError):
        search(curve)
    with pytest.raises(ValueError):
        landing_rule(curve)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_level_raises(bad):
    curve = skewed_curve()
    curve[5] = bad
    with pytest.raises(ValueError):
        search(curve)
    with pytest.raises(ValueError):
        landing_rule(curve)


@pytest.mark.parametrize("bad", [None, "0.1", True])
def test_non_numeric_level_raises(bad):
    curve = skewed_curve()
    curve[5] = bad
    with pytest.raises(TypeError):
        search(curve)


def test_text_curve_raises():
    with pytest.raises(TypeError):
        search("0" * CODES)


@pytest.mark.parametrize("step", [float("nan"), None, "0.3"])
def test_garbled_landing_step_raises(step):
    with pytest.raises(ValueError):
        search(skewed_curve(), landing_db=step)


def test_detector_must_be_callable():
    with pytest.raises(TypeError):
        search(skewed_curve(), detector=0.0117)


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
        replay([True, False, 1, True] * 4)


@pytest.mark.parametrize("answers", [[True] * (DECISIONS - 1), [True] * STROBES])
def test_pair_strobes_length_raises(answers):
    with pytest.raises(ValueError):
        pair_strobes(answers)


def test_pair_strobes_non_boolean_raises():
    with pytest.raises(TypeError):
        pair_strobes([True, False, 1, True, False, True, None, False])


def test_peak_answers_length_raises():
    with pytest.raises(ValueError):
        peak_answers([True] * DECISIONS)


@pytest.mark.parametrize("offset", [float("nan"), float("inf"), None, "3m", True])
def test_garbled_offset_raises(offset):
    with pytest.raises(ValueError):
        with_offset(offset)


@pytest.mark.parametrize("share", [0.0, -0.5, 1.5, float("nan")])
def test_share_out_of_range_raises(share):
    with pytest.raises(ValueError):
        with_offset(1e-3, share)
