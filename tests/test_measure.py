# ==============================================================================
# test_measure.py  Known answers for the bench measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# ------------------------------------------------------------------------------
# Tone amplitude and gain
# ------------------------------------------------------------------------------

def test_tone_amplitude_known_answer():
    time = np.arange(0, 200e-9, 7e-12)
    wave = 0.6 + 0.15 * np.sin(2 * math.pi * 2.44e9 * time + 0.4) + 0.05 * np.sin(2 * math.pi * 4.88e9 * time)
    assert measure.tone_amplitude(time, wave, 2.44e9, 50e-9, 150e-9) == pytest.approx(0.15, rel=2e-3)


def test_tone_gain_catches_factor_of_two():
    time = np.arange(0, 120e-9, 5e-12)
    emf = 0.02 * np.sin(2 * math.pi * 2.44e9 * time)
    out = 0.16 * np.sin(2 * math.pi * 2.44e9 * time + 1.0)
    gain = measure.db20(measure.tone_amplitude(time, out, 2.44e9, 10e-9, 110e-9)
                        / measure.tone_amplitude(time, emf, 2.44e9, 10e-9, 110e-9))
    assert gain == pytest.approx(18.06, abs=0.02)


def test_tone_window_outside_record_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.zeros_like(time), 2.44e9, 5e-9, 20e-9)


def test_db_of_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.db20(0.0)


# ------------------------------------------------------------------------------
# Edges, averages and codes
# ------------------------------------------------------------------------------

def test_first_crossing_rising_and_falling():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    value = np.array([0, 0, 1, 1, 0, 0.0])
    assert measure.first_crossing(time, value, 0.5) == pytest.approx(1.5)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(3.5)
    assert measure.first_crossing(time, value, 0.25, after=0) == pytest.approx(1.25)


def test_first_crossing_after_skips_the_earlier_edge():
    # rising edges at 0.5 and 4.125; the one after 2 is the second
    time = np.array([0, 1, 2, 3, 4, 5.0])
    value = np.array([0, 1, 1, 0, 0, 4.0])
    assert measure.first_crossing(time, value, 0.5, after=2.0) == pytest.approx(4.125)
    assert measure.first_crossing(time, value, 0.5, after=0.0) == pytest.approx(0.5)
    # an edge whose later sample lies at the given time still counts
    assert measure.first_crossing(time, value, 0.5, after=1.0) == pytest.approx(0.5)


def test_first_crossing_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(np.array([0, 1, 2.0]), np.array([0, 1.0]), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(np.array([0.0]), np.array([1.0]), 0.5)


def test_first_crossing_missing_edge_fails():
    time = np.array([0, 1, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros(3), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(np.array([0, 1, 2, 3.0]), np.array([0, 1, 1, 1.0]), 0.5, after=2.5)


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)


def test_bits_to_code_lsb_first():
    assert measure.bits_to_code([1.2, 0, 0, 0, 0], 1.2) == 1
    assert measure.bits_to_code([0, 0, 0, 0, 1.2], 1.2) == 16
    assert measure.bits_to_code([1.2, 1.2, 0, 1.2, 0], 1.2) == 11


def test_bits_to_code_midlevel_fails():
    with pytest.raises(measure.MeasureError):
        measure.bits_to_code([0.6, 0, 0, 0, 0], 1.2)


# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------

def sweep():
    codes = np.arange(32)
    gain = 18 - 0.002 * (codes - 20) ** 2
    s11 = -20 + 0.05 * (codes - 8) ** 2
    return gain, s11


def test_sweep_figures_known_answer():
    gain, s11 = sweep()
    figures = measure.code_sweep_figures(gain, s11, cal_code=26)
    assert figures["peak_code"] == 20
    assert figures["best_s11_code"] == 8
    assert figures["cal_loss_db"] == pytest.approx(0.072)
    plateau = gain >= gain.max() - 0.3
    assert figures["plateau_s11_max_db"] == pytest.approx(s11[plateau].max())


def test_sweep_worst_taken_in_either_order():
    gain = np.full(32, 10.0)
    gain[3] = 10.5
    gain[28] = 10.45
    s11 = np.full(32, -30.0)
    s11[3], s11[28] = -20.0, -11.0
    assert measure.code_sweep_figures(gain, s11, 3)["plateau_s11_max_db"] == -11.0
    s11[3], s11[28] = -11.0, -20.0
    assert measure.code_sweep_figures(gain, s11, 3)["plateau_s11_max_db"] == -11.0
    assert measure.code_sweep_figures(gain, s11, 28)["cal_loss_db"] == pytest.approx(0.05)


def test_sweep_short_or_bad_code_fails():
    gain, s11 = sweep()
    with pytest.raises(measure.MeasureError):
        measure.code_sweep_figures(gain[:31], s11[:31], 3)
    with pytest.raises(measure.MeasureError):
        measure.code_sweep_figures(gain, s11, 32)


def test_sweep_at_known_answer():
    gain, s11 = sweep()
    assert measure.sweep_at(gain, s11, 10) == pytest.approx((17.8, -19.8))
    assert measure.sweep_at(gain, s11, 0) == pytest.approx((17.2, -16.8))
    assert measure.sweep_at(gain, s11, 31) == pytest.approx((17.758, 6.45))


def test_sweep_at_bad_code_or_sweep_fails():
    gain, s11 = sweep()
    for code in (-1, 32, 10.0, True, None):
        with pytest.raises(measure.MeasureError):
            measure.sweep_at(gain, s11, code)
    with pytest.raises(measure.MeasureError):
        measure.sweep_at(gain[:31], s11, 10)
    gain[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sweep_at(gain, s11, 10)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def sweep_text(codes):
    return "".join(f"sweep {code} {18 - 0.01 * code:.6g} {-20 + 0.1 * code:.6g}\n" for code in codes)


def test_parse_sweep_known_answer():
    text = "nf_db = 2.1\n" + sweep_text(reversed(range(32))) + "sweeping done\n"
    gain, s11 = measure.parse_sweep(text)
    assert gain[0] == 18 and gain[31] == pytest.approx(17.69)
    assert s11[0] == -20 and s11[31] == pytest.approx(-16.9)


@pytest.mark.parametrize("text", [sweep_text(range(31)), sweep_text(range(32)) + "sweep 32 1 1\n",
                                  sweep_text(range(32)) + "sweep 5 18.0 -19\n",
                                  sweep_text(range(31)) + "sweep 30.5 18.0 -19\n",
                                  sweep_text(range(32)) + "sweep 5 18.0\n",
                                  sweep_text(range(32)) + "sweep 5 18.0 -1x\n", ""],
                         ids=["code_missing", "code_extra", "code_repeated", "code_fractional", "short_line",
                              "garbled_value", "empty"])
def test_parse_sweep_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_sweep(text)



def test_parse_results_takes_last_value():
    text = "gain_db = 17.5\nnoise\ngain_db = 17.9\nnf_db = 2.1\n"
    assert measure.parse_results(text, ["gain_db", "nf_db"]) == {"gain_db": 17.9, "nf_db": 2.1}


def test_parse_results_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_results("gain_db = 17.5\n", ["gain_db", "nf_db"])
    with pytest.raises(measure.MeasureError):
        measure.parse_results("gain_db = 1.2.3\n", ["gain_db"])
    with pytest.raises(measure.MeasureError):
        measure.parse_results("gain_db = nan\n", ["gain_db"])


def test_read_wrdata(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("0 1 5\n1e-9 2 6\n2e-9 3 7\n")
    time, wave = measure.read_wrdata(path, ["a", "b"])
    assert list(wave["b"]) == [5, 6, 7]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b", "c"])
    path.write_text("0 1 5\n1e-9 x 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_read_wrdata_rejects_time_going_back(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


# ------------------------------------------------------------------------------
# Difference at the straight strobes
# ------------------------------------------------------------------------------

CLOCK = 31.25e-9


def decision_waves(differences, vdd=1.2, drop_strobe=None):
    """Hold, prev, strobe and track of decisions of six clocks each.

    prev freezes at 2 clocks and hold at 4, where the straight strobe rises;
    the crossed strobe follows at 5.5. After the straight strobe hold moves by
    10 mV more, so a read at the crossed strobe is seen.
    """
    time = np.arange(0, 6 * CLOCK * len(differences) + 2 * CLOCK, 0.05e-9)
    hold = np.full_like(time, 0.8)
    prev = np.full_like(time, 0.8)
    strobe = np.zeros_like(time)
    track = np.full_like(time, vdd)
    for decision, difference in enumerate(differences):
        base = 6 * CLOCK * decision
        track[(time >= base + 4 * CLOCK) & (time < base + 6 * CLOCK)] = 0
        hold[(time >= base + 2 * CLOCK) & (time < base + 6 * CLOCK)] += difference
        hold[(time >= base + 5 * CLOCK) & (time < base + 6 * CLOCK)] += 0.01
        for start in (4, 5.5):
            if drop_strobe == decision and start == 4:
                continue
            strobe[(time >= base + start * CLOCK) & (time < base + (start + 0.5) * CLOCK)] = vdd
    return time, hold, prev, strobe, track


def test_strobe_differences_known():
    time, hold, prev, strobe, track = decision_waves([0.1e-3, -0.3e-3, 2.0e-3])
    found = measure.strobe_differences(time, hold, prev, strobe, track, 0.6, 3)
    assert found == pytest.approx([0.1e-3, -0.3e-3, 2.0e-3], abs=1e-9)


def test_strobe_difference_of_prev_above_hold_is_negative():
    time, hold, prev, strobe, track = decision_waves([0.2e-3])
    found = measure.strobe_differences(time, prev, hold, strobe, track, 0.6, 1)
    assert found == pytest.approx([-0.2e-3], abs=1e-9)


def test_strobe_differences_wrong_count_fails():
    time, hold, prev, strobe, track = decision_waves([0.1e-3, 0.1e-3])
    with pytest.raises(measure.MeasureError, match="track openings"):
        measure.strobe_differences(time, hold, prev, strobe, track, 0.6, 3)
    with pytest.raises(measure.MeasureError, match="track openings"):
        measure.strobe_differences(time, hold, prev, strobe, track, 0.6, 2, after=7 * CLOCK)


def test_strobe_differences_missing_strobe():
    time, hold, prev, strobe, track = decision_waves([0.1e-3, 0.1e-3], drop_strobe=1)
    found = measure.strobe_differences(time, hold, prev, strobe, track, 0.6, 2)
    # the first strobe after the second opening is then the crossed one
    assert found[1] == pytest.approx(0.0101, abs=1e-9)
    strobe[:] = 0
    with pytest.raises(measure.MeasureError, match="no strobe"):
        measure.strobe_differences(time, hold, prev, strobe, track, 0.6, 2)


def test_strobe_times_are_the_straight_strobes():
    time, hold, prev, strobe, track = decision_waves([0.1e-3, 0.1e-3])
    found = measure.strobe_times(time, strobe, track, 0.6, 2)
    # track and the strobe share an edge, so the read is at the opening
    assert found == pytest.approx([4 * CLOCK, 10 * CLOCK], abs=0.1e-9)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], 2.0), ([3.0, 1.0], 2.0), ([-1.0, 0.5], 1.5),
                                              ([0.2], 0.0)])
def test_spread_known(values, expected):
    assert measure.spread(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_spread_of_nothing_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.spread(values)


# ------------------------------------------------------------------------------
# Time points of a transient
# ------------------------------------------------------------------------------

RUSAGE = """Total iterations = 2017
Transient iterations = 2014
Transient timepoints = {points}
Accepted timepoints = 1008
"""


def test_transient_points_known():
    assert measure.transient_points(RUSAGE.format(points=181250)) == 181250


def test_transient_points_takes_the_last_report():
    text = RUSAGE.format(points=10) + RUSAGE.format(points=200000)
    assert measure.transient_points(text) == 200000
    text = RUSAGE.format(points=200000) + RUSAGE.format(points=10)
    assert measure.transient_points(text) == 10


@pytest.mark.parametrize("text", ["", "Total iterations = 2017\n", RUSAGE.format(points="12a"),
                                  RUSAGE.format(points=0)])
def test_transient_points_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.transient_points(text)


def test_crossings_both_directions():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.crossings(time, wave, 0.5) == pytest.approx([1.005], abs=0.006)
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([3.0], abs=0.006)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:1], wave[:1], 0.5)


@pytest.mark.parametrize("values, worst", [([0.1, -0.3, 0.2], -0.3), ([-0.1, 0.3, -0.2], 0.3)])
def test_worst_magnitude_keeps_sign_in_both_orders(values, worst):
    assert measure.worst_magnitude(values) == worst
    assert measure.worst_magnitude(values[::-1]) == worst


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_magnitude_of_nothing_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude(values)
