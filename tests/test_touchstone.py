# ==============================================================================
# test_touchstone.py  Two-port assembly and gain of the S-parameter bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import touchstone  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = np.array([1e9, 3e9, 5e9])


def two_port(y11, y12, y21, y22):
    ones = np.ones_like(F)
    return (F, y11 * ones, y21 * ones), (F, y12 * ones, y22 * ones)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_series_resistor_from_file():
    port1 = touchstone.read_port(CASES / "touchstone_series_r.txt")
    frequency, y = touchstone.admittance(port1, (F, -port1[1], -port1[2]))
    net = touchstone.network(frequency, y, "series 50 ohm")
    assert np.allclose(net.s[:, 0, 0], 1 / 3) and np.allclose(net.s[:, 1, 0], 2 / 3)
    assert np.allclose(net.s[:, 0, 1], 2 / 3) and np.allclose(net.s[:, 1, 1], 1 / 3)


def test_transconductor_gain_and_direction():
    # 10 mS into 2 kOhm: 20 times, with no reverse path.
    frequency, y = touchstone.admittance(*two_port(0, 0, 10e-3, 0))
    gain = touchstone.emf_gain_db(frequency, y, c_load=0)
    assert np.allclose(gain, 20 * np.log10(20), atol=1e-9)

    net = touchstone.network(frequency, y, "transconductor")
    assert np.all(np.abs(net.s[:, 1, 0]) > 0.9) and np.allclose(net.s[:, 0, 1], 0)

    # Swapped ports: the gain is gone.
    frequency, y = touchstone.admittance(*two_port(0, 10e-3, 0, 0))
    with np.errstate(divide="ignore"):
        assert np.all(touchstone.emf_gain_db(frequency, y, c_load=0) < -100)


def test_factor_of_two_in_load():
    frequency, y = touchstone.admittance(*two_port(0, 0, 10e-3, 0))
    full = touchstone.emf_gain_db(frequency, y, c_load=0)
    half = touchstone.emf_gain_db(frequency, y, r_load=1e3, c_load=0)
    assert np.allclose(full - half, 20 * np.log10(2), atol=1e-9)


def test_load_capacitance_rolls_off():
    frequency, y = touchstone.admittance(*two_port(0, 0, 10e-3, 0))
    gain = touchstone.emf_gain_db(frequency, y)
    expected = 20 * np.log10(10e-3 / np.abs(1 / 2e3 + 2j * np.pi * F * 200e-15))
    assert np.allclose(gain, expected, atol=1e-9)
    assert gain[0] > gain[-1]


def test_loaded_s11_matched_and_feedback():
    # A 50 ohm input with no reverse path is matched whatever the load.
    frequency, y = touchstone.admittance(*two_port(1 / 50, 0, 10e-3, 0))
    with np.errstate(divide="ignore"):
        assert np.all(touchstone.loaded_s11_db(frequency, y) < -200)

    # A series 100 ohm between the ports, loaded by 2 kOhm: 2.1 kOhm at port 1.
    frequency, y = touchstone.admittance(*two_port(0.01, -0.01, -0.01, 0.01))
    expected = 20 * np.log10((2100 - 50) / (2100 + 50))
    assert np.allclose(touchstone.loaded_s11_db(frequency, y, c_load=0), expected, atol=1e-9)

    # The same with a 1 kOhm load: 1.1 kOhm.
    expected = 20 * np.log10((1100 - 50) / (1100 + 50))
    assert np.allclose(touchstone.loaded_s11_db(frequency, y, r_load=1e3, c_load=0), expected, atol=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        touchstone.read_port(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    text = (CASES / "touchstone_series_r.txt").read_text().replace("2.00000000e-02", "nan", 1)
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        touchstone.read_port(path)


def test_short_row_fails(tmp_path):
    lines = (CASES / "touchstone_series_r.txt").read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:4])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        touchstone.read_port(path)


def test_different_frequencies_fail():
    port1, port2 = two_port(0.02, -0.02, -0.02, 0.02)
    with pytest.raises(measure.MeasureError):
        touchstone.admittance(port1, (F * 1.01, port2[1], port2[2]))
