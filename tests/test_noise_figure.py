# ==============================================================================
# test_noise_figure.py  Known answers for the noise decks' source and nf
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
KELVIN = 273.15
T0 = 290.0

# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
# A noiseless 50 Ohm load on the source EMF through a series resistor Rx at the
# circuit temperature T: F = 1 + (T / T0) (Rx / 50).

LINES = {
    "source":   r"(?m)^Vs\s+emf\s+0\s.*$",
    "resistor": r"(?m)^Rs\s+emf\s+rfin\s.*$",
    "noise":    r"(?m)^\s*noise\s+v\(out\)\s+vs\s.*$",
    "nf":       r"(?m)^\s*let\s+nf\s*=.*$",
}


def source_lines(text):
    found = {}
    for name, pattern in LINES.items():
        match = re.search(pattern, text)
        if not match:
            raise measure.MeasureError(f"the deck has no {name} line")
        found[name] = match.group(0).strip()
    return found


def known_deck(lines, temp, rx):
    return (f"* noise figure of a known series resistor\n.temp {temp}\n"
            f"{lines['source']}\n{lines['resistor']}\n"
            f"Rx     rfin out {rx}\nCl     out  0    1f\n.options sparse\n"
            f".control\n{lines['noise']}\n{lines['nf']}\necho nf_db = $&nf\n.endc\n.end\n")


def measured_nf(lines, temp, rx, folder):
    text = decks.run_ngspice(folder, "known", known_deck(lines, temp, rx))
    return measure.parse_results(text, ["nf_db"])["nf_db"]


def expected_nf(temp, rx):
    return 10 * math.log10(1 + (temp + KELVIN) / T0 * rx / 50)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["calibrate_ac.sp", "model_circuit.sp"])
@pytest.mark.parametrize("temp, rx", [(-40, 50), (105, 50), (-40, 100)])
def test_noise_deck_source_is_at_290_k(deck, temp, rx, tmp_path):
    lines = source_lines((ROOT / "benches" / deck).read_text())
    assert measured_nf(lines, temp, rx, tmp_path) == pytest.approx(expected_nf(temp, rx), abs=0.01)


def test_known_answer_rejects_a_source_at_317_k(tmp_path):
    lines = source_lines((CASES / "noise_source_317k.sp").read_text())
    error = measured_nf(lines, -40, 50, tmp_path) - expected_nf(-40, 50)
    assert error == pytest.approx(0.218, abs=0.01)


def test_deck_without_a_source_resistor_fails():
    text = (ROOT / "benches" / "calibrate_ac.sp").read_text()
    with pytest.raises(measure.MeasureError, match="resistor"):
        source_lines(re.sub(r"(?m)^Rs\s.*$", "", text))


def test_garbled_nf_line_fails(tmp_path):
    lines = source_lines((ROOT / "benches" / "calibrate_ac.sp").read_text())
    lines["nf"] = "let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * boltzmann"
    with pytest.raises(measure.MeasureError):
        measured_nf(lines, -40, 50, tmp_path)
