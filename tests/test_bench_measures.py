# ==============================================================================
# test_bench_measures.py  Offset bisection and copy measures on stand-ins
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import calibrate  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The kit comes from PDK_ROOT alone: without it these tests fail at collection.
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def header(vdd=1.2, temp=27):
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = [f".lib {MODELS / name} {section}" for name, section in libs]
    lines += [".option seed=1 method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd}", f".include {CELLS}"]
    return "\n".join(lines) + "\n"


def run_bench(bench, cells, params, folder):
    """Run a bench deck on the given cell files; return (exit code, log, {figure: text})."""
    init = folder / "init"
    init.mkdir()
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    init.joinpath(".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    includes = "".join(f".include {path}\n" for path in cells)
    settings = "".join(f".param {name}={value}\n" for name, value in params.items())
    deck = folder / "deck.sp"
    deck.write_text(f"* {bench} on stand-ins\n{header()}{settings}{includes}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=900,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    return done.returncode, log, dict(FIGURE.findall(log))


def number(figures, name):
    """A figure as a float; a missing or unparsed figure raises."""
    return float(figures[name])


# ------------------------------------------------------------------------------
# Comparator bench: bisection of the offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [1.3, -0.8])
def test_offset_found_with_its_sign(tmp_path, offset_mv):
    cells = [ROOT / "circuits" / "peakdet.sp", CASES / "comparator_ideal.sp"]
    code, log, figures = run_bench("comparator.sp", cells, {"offset": offset_mv * 1e-3, "stuck": 0}, tmp_path)
    assert code == 0, log[-2000:]
    assert number(figures, "offset_mv") == pytest.approx(offset_mv, abs=0.02)


@pytest.mark.parametrize("params", [{"offset": 0, "stuck": 1}, {"offset": 0.04, "stuck": 0}],
                         ids=["stuck_output", "offset_outside_range"])
def test_offset_bench_fails_without_a_switching_point(tmp_path, params):
    cells = [ROOT / "circuits" / "peakdet.sp", CASES / "comparator_ideal.sp"]
    code, log, figures = run_bench("comparator.sp", cells, params, tmp_path)
    assert code != 0
    assert "offset_mv" not in figures


def test_number_rejects_missing_and_garbled_figures():
    with pytest.raises(KeyError):
        number({}, "offset_mv")
    with pytest.raises(ValueError):
        number({"offset_mv": "nan mV"}, "offset_mv")


# ------------------------------------------------------------------------------
# Copy bench: copy error, current, ripple, input capacitance, gain, fall rate
# ------------------------------------------------------------------------------

def test_copy_figures_of_a_known_detector(tmp_path):
    cells = [CASES / "peakdet_ideal.sp", CASES / "comparator_ideal.sp"]
    params = {"copy": -0.1e-3, "droop_rate": 5e5, "level": 0, "ripple": 0, "offset": 0, "stuck": 0}
    code, log, figures = run_bench("copy.sp", cells, params, tmp_path)
    assert code == 0, log[-2000:]
    assert number(figures, "copy_error_mv") == pytest.approx(0.1, abs=0.002)
    assert number(figures, "copy_error_signed_mv") == pytest.approx(-0.1, abs=0.002)
    assert number(figures, "start_drift_mv") == pytest.approx(0.1, abs=0.002)
    assert number(figures, "start_drift_signed_mv") == pytest.approx(0.1, abs=0.002)
    assert number(figures, "det_current_ua") == pytest.approx(7.0, rel=0.01)
    assert number(figures, "det_cin_ff") == pytest.approx(15.0, rel=0.03)
    assert number(figures, "det_gain") == pytest.approx(0.5, rel=0.03)
    assert number(figures, "det_slew_mv_ns") == pytest.approx(0.25, rel=0.05)


def test_copy_ripple_of_a_known_tone_on_hold(tmp_path):
    cells = [CASES / "peakdet_ideal.sp", CASES / "comparator_ideal.sp"]
    params = {"copy": 0, "droop_rate": 0, "level": 1, "ripple": 0.1e-3, "offset": 0, "stuck": 0}
    code, log, figures = run_bench("copy.sp", cells, params, tmp_path)
    assert number(figures, "det_ripple_mv") == pytest.approx(0.2, rel=0.1)


def test_copy_bench_reports_an_error_when_hold_never_falls(tmp_path):
    cells = [CASES / "peakdet_ideal.sp", CASES / "comparator_ideal.sp"]
    params = {"copy": 0, "droop_rate": 0, "level": 0, "ripple": 0, "offset": 0, "stuck": 0}
    code, log, figures = run_bench("copy.sp", cells, params, tmp_path)
    assert re.search(r"(?m)^Error", log)
    with pytest.raises((KeyError, ValueError)):
        number(figures, "det_slew_mv_ns")


# ------------------------------------------------------------------------------
# Decision bench: wrong answers of the comparator in the whole circuit
# ------------------------------------------------------------------------------

DECISION_TOP = CASES / "niscal_decision_ideal.sp"


def decision_params(exchange=0, crossing=1, stuck=0):
    return {"exchange": exchange, "crossing": crossing, "stuck": stuck}


def run_decision(tmp_path, top, params):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    circuits.joinpath("inductor_q10.sp").write_text((ROOT / "circuits" / "inductor_q10.sp").read_text())
    circuits.joinpath("niscal.sp").write_text(top.read_text())
    return run_bench("decision.sp", [], params, tmp_path)


def test_decision_right_answers_count_no_error(tmp_path):
    code, log, figures = run_decision(tmp_path, DECISION_TOP, decision_params())
    assert code == 0, log[-2000:]
    assert number(figures, "decision_errors") == 0
    assert number(figures, "decision_first_straight_v") == pytest.approx(1.2, abs=0.01)
    assert number(figures, "decision_first_crossed_v") == pytest.approx(0.0, abs=0.01)
    assert number(figures, "decision_second_straight_v") == pytest.approx(0.0, abs=0.01)
    assert number(figures, "decision_second_crossed_v") == pytest.approx(1.2, abs=0.01)


def test_decision_exchanged_answers_count_four_errors(tmp_path):
    code, log, figures = run_decision(tmp_path, DECISION_TOP, decision_params(exchange=1))
    assert number(figures, "decision_errors") == 4


def test_decision_switch_that_never_crosses_counts_two_errors(tmp_path):
    code, log, figures = run_decision(tmp_path, DECISION_TOP, decision_params(crossing=0))
    assert number(figures, "decision_errors") == 2


@pytest.mark.parametrize("stuck", [1, -1])
def test_decision_stuck_answer_counts_two_errors(tmp_path, stuck):
    code, log, figures = run_decision(tmp_path, DECISION_TOP, decision_params(stuck=stuck))
    assert number(figures, "decision_errors") == 2


def test_decision_bench_gives_no_figure_without_a_top(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no niscal subcircuit\n")
    code, log, figures = run_decision(tmp_path, empty, decision_params())
    with pytest.raises((KeyError, ValueError)):
        number(figures, "decision_errors")


# ------------------------------------------------------------------------------
# Calibrate bench: range_end read at the end of the closed loop
# ------------------------------------------------------------------------------

def flag_wave(rise_at, vdd=1.2):
    time = np.linspace(0, 2e-6, 2001)
    return time, np.where(time > rise_at, vdd, 0.0)


def test_range_end_read_at_the_end_of_the_run():
    time, flag = flag_wave(1.9e-6)
    assert calibrate.flag_at_end(time, flag, 1.2) == 1
    assert calibrate.flag_at_end(time, 1.2 - flag, 1.2) == 0


def test_range_end_uses_the_supply_of_the_run():
    time, flag = flag_wave(1.9e-6, vdd=1.32)
    assert calibrate.flag_at_end(time, flag, 1.32) == 1
    with pytest.raises(measure.MeasureError):
        calibrate.flag_at_end(time, flag / 2, 1.32)


@pytest.mark.parametrize("level", [0.6, 0.3, 0.9])
def test_range_end_between_levels_fails(level):
    time, flag = flag_wave(1.9e-6)
    flag[-1] = level
    with pytest.raises(measure.MeasureError):
        calibrate.flag_at_end(time, flag, 1.2)


def test_range_end_without_a_record_fails():
    with pytest.raises(measure.MeasureError):
        calibrate.flag_at_end(np.array([]), np.array([]), 1.2)
    with pytest.raises(measure.MeasureError):
        calibrate.flag_at_end(np.linspace(0, 1e-9, 10), np.zeros(9), 1.2)
