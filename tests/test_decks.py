# ==============================================================================
# test_decks.py  Placeholder filling and the calibrate decks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibrate  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

SPICE_SCALE = {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6, "g": 1e9}


def template(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([pnug]?)", text.lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


# ------------------------------------------------------------------------------
# Filling
# ------------------------------------------------------------------------------

def test_fill_replaces_every_placeholder(tmp_path):
    path = template(tmp_path, "* title\nVdd vdd 0 @{supply}\nR1 a b @{load} ; @{supply}\n")
    assert decks.fill(path, {"supply": 1.2, "load": "2k"}) == "* title\nVdd vdd 0 1.2\nR1 a b 2k ; 1.2\n"


def test_fill_leaves_spice_syntax_alone(tmp_path):
    text = "* title\nR1 a b {rval}\n.control\nprint @n.xtop.xm1[delvto]\necho $code $&gain\n.endc\n"
    path = template(tmp_path, text + "V1 a 0 @{vdd}\n")
    assert decks.fill(path, {"vdd": 1.08}) == text + "V1 a 0 1.08\n"


def test_fill_missing_value_fails(tmp_path):
    path = template(tmp_path, "* title\nV1 a 0 @{vdd}\nR1 a 0 @{load}\n")
    with pytest.raises(decks.DeckError, match="load"):
        decks.fill(path, {"vdd": 1.2})


def test_fill_unknown_value_fails(tmp_path):
    path = template(tmp_path, "* title\nV1 a 0 @{vdd}\n")
    with pytest.raises(decks.DeckError, match="stop"):
        decks.fill(path, {"vdd": 1.2, "stop": 1e-6})


@pytest.mark.parametrize("line", ["V1 a 0 @{vdd", "V1 a 0 @{}", "V1 a 0 @{v dd}", "V1 a 0 @{2vdd}"])
def test_fill_malformed_placeholder_fails(tmp_path, line):
    path = template(tmp_path, f"* title\n{line}\nV2 b 0 @{{vdd}}\n")
    with pytest.raises(decks.DeckError, match="line 2"):
        decks.fill(path, {"vdd": 1.2})


def test_fill_missing_deck_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.fill(tmp_path / "absent.sp", {})


# ------------------------------------------------------------------------------
# Calibrate decks
# ------------------------------------------------------------------------------

def loop_deck(ramp=0, midway=False):
    return calibrate.transient_deck("/run/header.sp", "/run/netlist.sp", 1.2, Path("/run/niscal_cosim.vvp"),
                                    2e-6, "8n", calibrate.RESET_END, ramp, midway)


def ac_deck(code):
    return calibrate.small_signal_deck("/run/header.sp", "/run/netlist.sp", 1.2, code, "8n")


@pytest.mark.parametrize("text", [loop_deck(), loop_deck(ramp=10e-9), loop_deck(midway=True), ac_deck(30)],
                         ids=["loop", "powerup", "midway", "ac"])
def test_filled_deck_has_no_placeholder_left(text):
    assert "@{" not in text
    assert text.startswith("* niscal ")
    assert text.rstrip().endswith(".end")
    assert ".include /run/header.sp\n.include /run/netlist.sp\n" in text
    for device in calibrate.PROBES:
        assert f"print @n.{device}.nsg13_lv_nmos[delvto]\n" in text


def test_loop_deck_variations():
    plain, powerup, midway = loop_deck(), loop_deck(ramp=10e-9), loop_deck(midway=True)
    assert re.search(r"(?m)^Vdd +vdd +0 +1\.2$", plain)
    assert re.search(r"(?m)^Vdd +vdd +0 +pwl\(0 0 1e-08 1\.2\)$", powerup)
    assert re.search(r"(?m)^Iref +vdd +iref +8\.8e-05$", powerup)
    assert len(re.search(r"(?m)^Vrst .*pwl\(([^)]*)\)", plain).group(1).split()) == 6
    assert len(re.search(r"(?m)^Vrst .*pwl\(([^)]*)\)", midway).group(1).split()) == 14
    assert 'sim_args=["/run/niscal_cosim.vvp"]' in plain
    assert "in_low=0.6 in_high=0.6" in plain


def test_release_after_the_datasheet_wait():
    release = calibrate.release_time(32)
    assert release - 10e-9 >= 1e-6
    assert release == pytest.approx(34 * calibrate.CLOCK + 1e-9, abs=1e-15)
    assert calibrate.release_time(0) == calibrate.RESET_END


def test_negative_wait_fails():
    with pytest.raises(measure.MeasureError):
        calibrate.release_time(-1)


@pytest.mark.parametrize("code, levels", [(30, ["0", "1.2", "1.2", "1.2", "1.2"]),
                                          (1, ["1.2", "0", "0", "0", "0"])])
def test_ac_deck_sets_code_lsb_first(code, levels):
    text = ac_deck(code)
    found = [re.search(rf"(?m)^Vc{bit} +lc{bit} +0 +(\S+)$", text).group(1) for bit in range(5)]
    assert found == levels


def test_loop_deck_tone_and_clock_match_the_script():
    text = calibrate.LOOP_DECK.read_text()
    tone = re.search(r"(?m)^Vtone .*sin\(0 (\S+) (\S+)\)", text)
    clock = re.search(r"(?m)^Vclk .*pulse\(0 \S+ 0 (\S+) (\S+) (\S+) (\S+)\)", text)
    assert spice_number(tone.group(2)) == pytest.approx(calibrate.F_TONE, rel=1e-12)
    assert spice_number(clock.group(4)) == pytest.approx(calibrate.CLOCK, rel=1e-12)
    high = spice_number(clock.group(3)) + spice_number(clock.group(1))
    assert high == pytest.approx(calibrate.CLOCK / 2, rel=1e-9)


def test_loop_deck_bridges_range_end_and_swap():
    text = loop_deck().replace("\n+", " ")
    logic = re.search(r"(?m)^Alogic +\[[^]]*\] +\[([^]]*)\] +search$", text).group(1).split()
    bridge = re.search(r"(?m)^Aout +\[([^]]*)\] +\[([^]]*)\] +bridge_out$", text)
    width = re.search(r"output +logic +\[(\d+):0\] +dout", (calibrate.ROOT / "rtl/niscal_cosim.sv").read_text())
    assert len(logic) == int(width.group(1)) + 1
    assert bridge.group(1).split() == logic
    assert bridge.group(2).split()[:5] == ["laz", "latt", "lsw", "range_end", "done"]
    assert re.search(r"(?m)^Xtop .* lck lsw latt laz better ", text)
    assert re.search(r"(?m)^wrdata tran\.txt .* v\(range_end\)( |$)", text)
    assert " range_end " not in re.search(r"(?m)^Xtop .*$", text).group(0) + " "


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_run_reads_a_clean_deck(tmp_path):
    text = decks.run_ngspice(tmp_path, "clean", (CASES / "measure_passes.sp").read_text())
    crossing = [line for line in text.splitlines() if line.startswith("crossing_ns")]
    assert crossing and abs(float(crossing[-1].split("=")[1]) - 1.5e-9) < 1e-12


def test_run_fails_on_a_failed_measure(tmp_path):
    with pytest.raises(decks.measure.MeasureError, match="measure_fails.sp|failing"):
        decks.run_ngspice(tmp_path, "failing", (CASES / "measure_fails.sp").read_text())
    assert "out of interval" in (tmp_path / "failing.log").read_text()


def test_run_fails_on_an_operating_point_that_needed_its_fallbacks(tmp_path):
    with pytest.raises(decks.measure.MeasureError, match="op_fails.sp"):
        decks.run_ngspice(tmp_path, "op_fails", (CASES / "op_fails.sp").read_text())
    fallbacks = decks.operating_point_fallbacks((tmp_path / "op_fails.log").read_text())
    for message in ("Dynamic gmin stepping failed", "source stepping failed", "Transient op started"):
        assert any(message in line for line in fallbacks)


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed", "Note: Transient op started"])
def test_fallback_lines_found(line):
    text = f"Note: Starting dynamic gmin stepping\n{line}\nNo. of Data Rows : 3\n"
    assert decks.operating_point_fallbacks(text) == [line]


def test_completed_stepping_is_no_fallback():
    text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert decks.operating_point_fallbacks(text) == []


@pytest.mark.parametrize("line", [
    "Error: measure  tx  when(WHEN) : out of interval",
    " meas tran tx when v(a)=2 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error: no such vector gain",
])
def test_problem_lines_found(line):
    assert decks.ngspice_problems(f"Circuit: * deck\n{line}\nNo. of Data Rows : 3\n") == [line.strip()]


def test_clean_output_has_no_problem():
    text = ("Circuit: * deck\nNote: No compatibility mode selected!\nerrors: 0\ngain = 3.2\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert decks.ngspice_problems(text) == []
