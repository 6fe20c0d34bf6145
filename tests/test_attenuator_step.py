# ==============================================================================
# test_attenuator_step.py  Known answers for the attenuator step measurement
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import attenuator_step  # noqa: E402
import measure  # noqa: E402

RISE = 160e-9
FALL = 240e-9
END  = 320e-9


def record(step=2.6e-3, tau_on=8e-9, tau_off=4e-9, ripple=0.1e-3, second_offset=0.0, drift=0.0):
    """Hold falling by step while the attenuator is on, with tone ripple."""
    time = np.arange(0, END + 1e-13, 10e-12)
    control = np.interp(time, [0, RISE, RISE + 50e-12, FALL, FALL + 50e-12, END], [0, 0, 1.2, 1.2, 0, 0])
    hold = np.full_like(time, 0.791)
    on = (time >= RISE) & (time < FALL)
    hold[on] -= step * (1 - np.exp(-(time[on] - RISE) / tau_on))
    off = time >= FALL
    residual = step * math.exp(-(FALL - RISE) / tau_on)
    hold[off] -= (step - residual) * np.exp(-(time[off] - FALL) / tau_off)
    hold[off] += second_offset * (1 - np.exp(-(time[off] - FALL) / tau_off))
    hold[off] += drift * (time[off] - FALL) / (END - FALL)
    hold += ripple * np.sin(2 * math.pi * 2.44e9 * time)
    return time, control, hold


def expected_settle(step, tau):
    return 1e9 * tau * math.log(step / attenuator_step.BAND)


def test_known_step_and_settling():
    figures = attenuator_step.step_figures(*record())
    assert figures["det_step_mv"] == pytest.approx(2.6, abs=0.01)
    assert figures["det_settle_on_ns"] == pytest.approx(expected_settle(2.6e-3, 8e-9), abs=0.5)
    assert figures["det_settle_off_ns"] == pytest.approx(expected_settle(2.6e-3, 4e-9), abs=0.5)


def test_factor_of_two_in_step():
    figures = attenuator_step.step_figures(*record(step=5.2e-3))
    assert figures["det_step_mv"] == pytest.approx(5.2, abs=0.01)


def test_hold_rising_when_on_gives_negative_step():
    figures = attenuator_step.step_figures(*record(step=-2.6e-3))
    assert figures["det_step_mv"] == pytest.approx(-2.6, abs=0.01)


@pytest.mark.parametrize("offset", [0.2e-3, -0.2e-3])
def test_step_is_mean_of_both_edges(offset):
    figures = attenuator_step.step_figures(*record(second_offset=offset))
    assert figures["det_step_mv"] == pytest.approx(2.6 + 1e3 * offset / 2, abs=0.01)


@pytest.mark.parametrize("tau_on, tau_off", [(8e-9, 4e-9), (4e-9, 8e-9)])
def test_each_edge_gets_its_own_settling(tau_on, tau_off):
    figures = attenuator_step.step_figures(*record(tau_on=tau_on, tau_off=tau_off))
    assert figures["det_settle_on_ns"] == pytest.approx(expected_settle(2.6e-3, tau_on), abs=0.5)
    assert figures["det_settle_off_ns"] == pytest.approx(expected_settle(2.6e-3, tau_off), abs=0.5)


def test_drift_through_the_state_reads_late():
    # 0.5 mV over 80 ns leaves the band 8 ns before the level window's centre
    figures = attenuator_step.step_figures(*record(drift=0.5e-3))
    assert figures["det_settle_off_ns"] == pytest.approx(80 - 8 - 1, abs=1)


def test_missing_edge_fails():
    time, control, hold = record()
    control = np.where(time < RISE, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        attenuator_step.step_figures(time, control, hold)


def test_falling_before_rising_fails():
    time, control, hold = record()
    with pytest.raises(measure.MeasureError):
        attenuator_step.step_figures(time, 1.2 - control, hold)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "step.txt", ["latt", "hold"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0 0.79\n1e-11 0 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["latt", "hold"])


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        attenuator_step.main()
