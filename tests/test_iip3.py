# ==============================================================================
# test_iip3.py  Known answers for the two-tone IIP3 measurement
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import iip3_post  # noqa: E402
import measure  # noqa: E402


def two_tone(a3, imbalance=1.0, skew=0.0):
    """Output of y = 10 x + a3 x^3 for two -35 dBm tones of a 50 ohm source."""
    time = np.arange(0, 620e-9, 4e-12)
    amplitude = 11.25e-3
    x = amplitude * (np.sin(2 * math.pi * 2.440e9 * time) + imbalance * np.sin(2 * math.pi * 2.445e9 * time))
    y = 10 * x + a3 * x ** 3 + skew * x ** 2 * np.sin(2 * math.pi * 2.435e9 * time)
    return time, y


def expected_iip3_dbm(a3):
    # Input amplitude at the intercept is sqrt(4/3 a1/a3); EMF amplitude to available power.
    amplitude = math.sqrt(4 / 3 * 10 / abs(a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


@pytest.mark.parametrize("a3", [-400.0, -100.0])
def test_cubic_known_intercept(a3):
    time, out = two_tone(a3)
    assert iip3_post.iip3_dbm(time, out) == pytest.approx(expected_iip3_dbm(a3), abs=0.1)


def test_factor_two_in_a3_moves_intercept_by_3_db():
    time, out = two_tone(-400.0)
    first = iip3_post.iip3_dbm(time, out)
    time, out = two_tone(-800.0)
    assert first - iip3_post.iip3_dbm(time, out) == pytest.approx(3.01, abs=0.1)


def test_larger_product_is_taken_on_either_side():
    time, low_heavy = two_tone(-400.0, skew=2000.0)
    time, high_heavy = two_tone(-400.0, skew=-2000.0)
    plain = iip3_post.iip3_dbm(*two_tone(-400.0))
    assert iip3_post.iip3_dbm(time, low_heavy) < plain
    assert iip3_post.iip3_dbm(time, high_heavy) < plain


def test_short_record_fails():
    time, out = two_tone(-400.0)
    with pytest.raises(measure.MeasureError):
        iip3_post.iip3_dbm(time[: len(time) // 2], out[: len(out) // 2])
