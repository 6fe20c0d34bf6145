# ==============================================================================
# test_model.py  Known answers for the NISCAL model and its bench parsers
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import niscal_model as nm
from model.search import CODES, landing_rule

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# benches/model_bench.py shares its module name with the model package, so it is
# loaded from its path under a name of its own.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
MeasureError = bench.measure.MeasureError

OMEGA = nm.OMEGA_TONE
TINY = 1e-30


# ------------------------------------------------------------------------------
# Networks with a known answer
# ------------------------------------------------------------------------------

def active_lna(gm=0.04, c_gs=200e-15, **changes):
    """An LNA whose input is one series loop: C_dc, Cgs and Ls, with gm."""
    values = dict(
        c_dc=1e-6, r_dc=0.0, c_in=0.0, g_in=0.0, c_gs=c_gs, r_g=0.0, c_gd=0.0, g_gate=0.0,
        gm=complex(gm), gm_source=complex(gm), alpha=1 + 0j, c_src=0.0, g_src=0.0,
        c_out=50e-15, r_out=300.0, c_go=0.0, g_go=0.0, c_so=0.0, g_so=0.0, noise_out=1e-22,
    )
    values.update(changes)
    return nm.Lna(**values)


def passive_lna():
    """C_dc alone between in and gate; M1 and the output play no part."""
    return active_lna(gm=0.0, c_gs=TINY, r_out=1.0)


def varactor(capacitance, resistance):
    return nm.Varactor(np.full(CODES, capacitance), np.full(CODES, resistance))


def detector():
    return nm.Detector(np.array([0.0, 1.0]), np.array([0.5, 1.0]))


def model(lna, var, lg=8e-9, ls=2e-9, ld=11e-9, temperature=300.0):
    return nm.Model(lna, var, detector(), nm.Coils(lg, ls, ld, 20e-15), temperature)


def resonant_capacitance(inductance, frequency):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def test_series_rlc_known_answer():
    lg = 8e-9
    capacitance, resistance = 400e-15, 20.0
    network = model(passive_lna(), varactor(capacitance, resistance), lg=lg)
    for frequency in (2.0e9, 2.44e9, 3.0e9):
        omega = 2 * math.pi * frequency
        expected = (OMEGA * lg / 10 + 1j * omega * lg + resistance
                    + 1 / (1j * omega * capacitance) + 1 / (1j * omega * 1e-6))
        assert network.input_impedance(0, frequency) == pytest.approx(expected, rel=1e-9)


def test_lossless_match_gives_no_reflection():
    lg = 8e-9
    r_lg = OMEGA * lg / nm.Q_COIL
    capacitance = resonant_capacitance(lg, nm.F_TONE)
    network = model(passive_lna(), varactor(capacitance, nm.R_SOURCE - r_lg), lg=lg)
    assert network.s11_db(0, nm.F_TONE) < -60
    assert network.s11_db(0, 2.40e9) > -30


def test_gain_follows_the_series_loop():
    """vout/vemf of equations 3.23 and 3.24 for one series input loop."""
    lna = active_lna()
    coils = nm.Coils(8e-9, 2e-9, 11e-9, 20e-15)
    network = nm.Model(lna, varactor(TINY, 0.0), detector(), coils, 300.0)
    for frequency in (2.40e9, 2.44e9, 2.48e9):
        omega = 2 * math.pi * frequency
        z_ls = nm.coil_impedance(coils.ls, omega)
        loop = (nm.R_SOURCE + nm.coil_impedance(coils.lg, omega) + 1 / (1j * omega * lna.c_dc)
                + 1 / (1j * omega * lna.c_gs) + z_ls * (1 + lna.gm / (1j * omega * lna.c_gs)))
        v_gs = 1 / (1j * omega * lna.c_gs) / loop
        y_load = (1 / lna.r_out + 1j * omega * (lna.c_out + nm.C_MIXER + coils.c_wiring)
                  + 1 / nm.coil_impedance(coils.ld, omega) + 1 / nm.R_MIXER)
        expected = -lna.gm * v_gs / y_load
        assert network.gain(0, frequency) == pytest.approx(expected, rel=1e-9)


def test_gain_and_match_catch_a_factor_of_two():
    nominal = model(active_lna(), varactor(TINY, 0.0)).gain_db(0)
    assert abs(model(active_lna(gm=0.08), varactor(TINY, 0.0)).gain_db(0) - nominal) > 1
    lg = 8e-9
    r_lg = OMEGA * lg / nm.Q_COIL
    capacitance = resonant_capacitance(lg, nm.F_TONE)
    doubled = model(passive_lna(), varactor(2 * capacitance, nm.R_SOURCE - r_lg), lg=lg)
    assert doubled.s11_db(0, nm.F_TONE) > -10


def test_noise_figure_is_zero_at_zero_kelvin_and_rises_with_channel_noise():
    cold = model(active_lna(noise_out=1e-33), varactor(100e-15, 5.0), temperature=1e-9)
    assert cold.noise_figure_db(0) == pytest.approx(0, abs=1e-6)
    warm = model(active_lna(), varactor(100e-15, 5.0)).noise_figure_db(0)
    louder = model(active_lna(noise_out=1e-20), varactor(100e-15, 5.0)).noise_figure_db(0)
    assert louder > warm + 1


def test_noise_below_the_load_resistor_fails():
    network = model(active_lna(noise_out=1e-25), varactor(100e-15, 5.0))
    with pytest.raises(nm.ModelError):
        network.noise_figure_db(0)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def realistic_lna(**changes):
    values = dict(
        c_dc=8.4e-12, r_dc=0.05, c_in=78e-15, g_in=1e-6, c_gs=210e-15, r_g=15.0, c_gd=73e-15,
        g_gate=2.5e-4, gm=0.038 * np.exp(-0.18j), gm_source=0.044 * np.exp(-0.1j),
        alpha=0.98 * np.exp(-0.03j), c_src=300e-15, g_src=6.9e-3, c_out=94e-15, r_out=290.0,
        c_go=4.2e-15, g_go=7e-6, c_so=0.5e-15, g_so=1e-4, noise_out=6e-22,
    )
    values.update(changes)
    return nm.Lna(**values)


def test_fit_lna_returns_the_elements():
    truth = realistic_lna()
    fitted = nm.fit_lna(truth.admittance(OMEGA), truth.noise_out)
    for name in ("c_dc", "c_in", "c_gs", "r_g", "c_gd", "c_src", "c_out", "r_out", "c_go", "c_so"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-6), name
    assert fitted.gm == pytest.approx(truth.gm, rel=1e-9)
    assert fitted.alpha == pytest.approx(truth.alpha, rel=1e-9)


@pytest.mark.parametrize("name, value", [("gm", 0.076 * np.exp(-0.18j)), ("c_gs", 420e-15), ("c_dc", 16.8e-12)])
def test_fit_lna_catches_a_factor_of_two(name, value):
    truth = realistic_lna(**{name: value})
    fitted = nm.fit_lna(truth.admittance(OMEGA), truth.noise_out)
    assert abs(getattr(fitted, name)) == pytest.approx(abs(value), rel=1e-6)
    assert abs(getattr(fitted, name)) == pytest.approx(2 * abs(getattr(realistic_lna(), name)), rel=1e-6)


def test_fit_lna_refuses_what_it_cannot_represent():
    y = realistic_lna().admittance(OMEGA)
    leaky = y.copy()
    leaky[0, 3] = 0.01
    with pytest.raises(nm.ModelError):
        nm.fit_lna(leaky, 6e-22)
    broken = y.copy()
    broken[2, 2] = np.nan
    with pytest.raises(nm.ModelError):
        nm.fit_lna(broken, 6e-22)
    with pytest.raises(nm.ModelError):
        nm.fit_lna(y[:3, :3], 6e-22)
    with pytest.raises(nm.ModelError):
        nm.fit_lna(y, -1.0)


def test_fit_varactor_known_series_rc():
    capacitance = np.linspace(330e-15, 130e-15, CODES)
    resistance = np.linspace(8.0, 25.0, CODES)
    admittances = [nm.series_rc_admittance(r, c, OMEGA) for r, c in zip(resistance, capacitance)]
    fitted = nm.fit_varactor(admittances)
    assert fitted.capacitance == pytest.approx(capacitance, rel=1e-9)
    assert fitted.resistance == pytest.approx(resistance, rel=1e-9)
    assert fitted.quality(0) == pytest.approx(1 / (OMEGA * 8.0 * 330e-15), rel=1e-9)
    doubled = nm.fit_varactor([2 * value for value in admittances])
    assert doubled.capacitance[0] == pytest.approx(2 * capacitance[0], rel=1e-9)


def test_fit_varactor_refuses_missing_or_inductive_codes():
    admittances = [nm.series_rc_admittance(10.0, 200e-15, OMEGA)] * CODES
    with pytest.raises(nm.ModelError):
        nm.fit_varactor(admittances[:-1])
    with pytest.raises(nm.ModelError):
        nm.fit_varactor(admittances[:-1] + [1e-3 - 1e-3j])


# ------------------------------------------------------------------------------
# Detector, comparator and calibration
# ------------------------------------------------------------------------------

def test_detector_interpolates_and_refuses_the_outside():
    det = nm.Detector(np.array([0.1, 0.2, 0.3]), np.array([0.70, 0.76, 0.84]))
    assert det.hold(0.15) == pytest.approx(0.73)
    assert det.slope(0.15) == pytest.approx(0.6)
    with pytest.raises(nm.ModelError):
        det.hold(0.35)
    with pytest.raises(nm.ModelError):
        nm.Detector(np.array([0.1, 0.2, 0.3]), np.array([0.70, 0.69, 0.84]))


def test_offset_comparator_sign():
    positive = nm.offset_comparator(1e-3)
    assert not positive(0.0, 0.5e-3, False)
    assert positive(0.0, 1.5e-3, False)
    negative = nm.offset_comparator(-1e-3)
    assert negative(0.0, -0.5e-3, False)
    assert not negative(0.0, -1.5e-3, False)


def test_offset_comparator_crossed_strobe():
    # 0.49 of 2.1 mV clears a 1 mV offset, 0.49 of 2.0 mV does not
    positive = nm.offset_comparator(1e-3)
    assert positive(2.1e-3, 0.0, True)
    assert not positive(2.0e-3, 0.0, True)
    assert not positive(0.0, 2.1e-3, True)
    assert nm.offset_comparator(1e-3, share=1.0)(1.5e-3, 0.0, True)
    negative = nm.offset_comparator(-1e-3)
    assert negative(0.0, 2.0e-3, True)
    assert not negative(0.0, 2.1e-3, True)


@pytest.mark.parametrize("offset", [float("nan"), None, "1m"])
def test_offset_comparator_refuses_a_garbled_offset(offset):
    with pytest.raises(ValueError):
        nm.offset_comparator(offset)


def test_tone_emf_amplitude():
    assert nm.tone_emf_amplitude(-30.0) == pytest.approx(0.02, rel=1e-9)


def single_peak(peak):
    return 16.0 - 0.01 * (np.arange(CODES) - peak) ** 2


def test_calibration_lands_below_the_peak():
    network = nm.Model(realistic_lna(), varactor(TINY, 0.0),
                       nm.Detector(np.array([0.05, 0.5]), np.array([0.6, 0.9])),
                       nm.Coils(8e-9, 2e-9, 11e-9, 20e-15), 300.0)
    # 0.01 dB times the square of the distance: six codes down is 0.36 dB
    # below the peak and five codes 0.25 dB
    for peak in (8, 23):
        result = network.calibrate(single_peak(peak))
        assert result.peak == peak
        assert result.code == landing_rule(single_peak(peak)) == peak - 6
    # An offset far beyond the level differences leaves every pair undecided
    # whatever its sign: the peak search keeps the middle third each time and
    # the landing alternates below and above.
    for offset in (0.1, -0.1):
        wide = network.calibrate(single_peak(23), offset=offset)
        assert wide.undecided == 8
        assert wide.answers == (None,) * 8
        assert (wide.peak, wide.code) == (15, 9)


def test_outcome_and_yield():
    gain = single_peak(20)
    s11 = np.full(CODES, -12.0)
    s11[15] = -9.0
    noise = np.full(CODES, 2.5)
    sweep = (gain, s11, noise)
    assert nm.outcome(sweep, 17).passes
    assert nm.outcome(sweep, 17).loss_db == pytest.approx(0.09)
    assert not nm.outcome(sweep, 15).passes
    assert not nm.outcome(sweep, 0).passes
    items = [nm.outcome(sweep, code) for code in (17, 15, 18, 0)]
    assert nm.yield_percent(items) == pytest.approx(50.0)
    with pytest.raises(nm.ModelError):
        nm.yield_percent([])


def test_offset_draws_are_fixed_by_the_seed():
    offsets = [1e-3, -1e-3, 0.5e-3]
    first = nm.offset_draws(offsets, 1000, 7)
    assert np.array_equal(first, nm.offset_draws(offsets, 1000, 7))
    assert np.mean(first) == pytest.approx(np.mean(offsets), abs=1e-4)
    assert np.std(first) == pytest.approx(np.std(offsets, ddof=1), rel=0.1)
    with pytest.raises(nm.ModelError):
        nm.offset_draws([1e-3], 10, 7)


# ------------------------------------------------------------------------------
# Worst picks, in both orders
# ------------------------------------------------------------------------------

def test_worst_difference_both_orders():
    assert nm.worst_difference([0.0, 3.0, 1.0], [0.0, 1.0, 1.5]) == pytest.approx(2.0)
    assert nm.worst_difference([0.0, 1.0, 1.5], [0.0, 3.0, 1.0]) == pytest.approx(2.0)
    assert nm.worst_difference([5.0, 1.0], [1.0, 1.5]) == pytest.approx(4.0)
    assert nm.worst_difference([1.0, 5.0], [1.5, 1.0]) == pytest.approx(4.0)
    with pytest.raises(nm.ModelError):
        nm.worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(nm.ModelError):
        nm.worst_difference([1.0, np.nan], [1.0, 2.0])


@pytest.mark.parametrize("centre, worst_edge", [(2.40e9, 2.48e9), (2.48e9, 2.40e9)])
def test_s11_max_picks_the_worse_band_edge(centre, worst_edge):
    lg = 8e-9
    r_lg = OMEGA * lg / nm.Q_COIL
    # The resonance sits on one band edge, so the other edge is the worst.
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * lg - 1 / 1.0)
    network = model(passive_lna(), varactor(capacitance, nm.R_SOURCE - r_lg), lg=lg)
    edges = {frequency: network.s11_db(0, frequency) for frequency in (2.40e9, 2.48e9)}
    assert edges[worst_edge] > edges[centre] + 10
    assert network.s11_max_db(0) == pytest.approx(edges[worst_edge])


# ------------------------------------------------------------------------------
# Circuit values
# ------------------------------------------------------------------------------

def test_coils_from_circuit_case():
    coils = nm.coils_from_circuit((CASES / "model_top.sp").read_text())
    assert (coils.lg, coils.ls, coils.ld, coils.c_wiring) == pytest.approx((7.5e-9, 1.5e-9, 12e-9, 25e-15))


def test_coils_from_project_top_parse():
    coils = nm.coils_from_circuit((ROOT / "circuits/niscal.sp").read_text())
    assert all(value > 0 for value in (coils.lg, coils.ls, coils.ld, coils.c_wiring))


def test_coils_from_circuit_missing_value():
    text = (CASES / "model_top.sp").read_text()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("XLs"))
    with pytest.raises(nm.ModelError):
        nm.coils_from_circuit(missing)
    with pytest.raises(nm.ModelError):
        nm.coils_from_circuit(text.replace("ind=12n", "ind=twelve"))


@pytest.mark.parametrize("text, value", [("8n", 8e-9), ("2.0n", 2e-9), ("20f", 20e-15),
                                         ("1meg", 1e6), ("11N", 11e-9), ("3e-3", 3e-3)])
def test_spice_number(text, value):
    assert nm.spice_number(text) == pytest.approx(value)


# ------------------------------------------------------------------------------
# Bench parsers
# ------------------------------------------------------------------------------

def port_text(y, omega=OMEGA):
    """ngspice 'port' lines for four drive runs through the bench's terminations."""
    termination = bench.termination(omega)
    lines = []
    for column, name in enumerate(bench.PORTS):
        # 1 V behind each driven termination: (Y + yt) v = yt e
        drive = np.zeros(4)
        drive[column] = 1
        v = np.linalg.solve(y + termination * np.eye(4), termination * drive)
        i = y @ v
        for tag, values in (("v", v), ("i", i)):
            numbers = " ".join(f"{part:.12g}" for value in values for part in (value.real, value.imag))
            lines.append(f"port {name} {tag} {numbers}")
    return "\n".join(lines) + "\n"


def test_port_admittance_recovers_y():
    y = realistic_lna().admittance(OMEGA)
    recovered = bench.port_admittance(*bench.parse_ports(port_text(y)))
    assert recovered == pytest.approx(y, rel=1e-6, abs=1e-12)


def test_parse_ports_missing_or_garbled():
    text = port_text(realistic_lna().admittance(OMEGA))
    lines = text.splitlines()
    with pytest.raises(MeasureError):
        bench.parse_ports("\n".join(lines[:-1]))
    with pytest.raises(MeasureError):
        bench.parse_ports(text.replace(lines[2].split()[5], "nan"))
    with pytest.raises(MeasureError):
        bench.parse_ports(text + lines[0] + "\n")
    with pytest.raises(MeasureError):
        bench.parse_ports(text.replace(lines[3], lines[3] + " 1.0"))


def test_noise_current_known_answer():
    y = np.diag([1e-3, 1e-3, 1e-3, 1 / 300]).astype(complex)
    termination = bench.termination(OMEGA)
    impedance = 1 / (1 / 300 + termination)
    assert bench.noise_current(y, 2e-11) == pytest.approx((2e-11 / abs(impedance)) ** 2, rel=1e-9)


def test_parse_codes_missing_repeated_and_garbled():
    text = "\n".join(f"varactor {code} 1e-4 {5e-3 - 1e-4 * code}" for code in range(CODES))
    rows = bench.parse_codes(text, "varactor", 2)
    assert rows.shape == (CODES, 2)
    assert rows[31, 1] == pytest.approx(5e-3 - 31e-4)
    lines = text.splitlines()
    with pytest.raises(MeasureError):
        bench.parse_codes("\n".join(lines[:-1]), "varactor", 2)
    with pytest.raises(MeasureError):
        bench.parse_codes(text + "\n" + lines[4], "varactor", 2)
    with pytest.raises(MeasureError):
        bench.parse_codes(text.replace(lines[7], "varactor 7 1e-4 x"), "varactor", 2)


def test_parse_circuit():
    lines = [f"gain {code} {16 + code / 100}" for code in range(CODES)]
    lines += [f"s11 {code} {point} {-20 + point}" for code in range(CODES) for point in range(9)]
    gain, s11 = bench.parse_circuit("\n".join(lines), 9)
    assert gain[31] == pytest.approx(16.31)
    assert s11.max(axis=1)[0] == pytest.approx(-12)
    with pytest.raises(MeasureError):
        bench.parse_circuit("\n".join(lines[:-1]), 9)
    with pytest.raises(MeasureError):
        bench.parse_circuit("\n".join(lines + ["s11 0 9 -3"]), 9)


def test_parse_detector_settling_and_gaps():
    text = "detector 0 0.760 0.760\ndetector 1 0.776 0.7759\n"
    assert bench.parse_detector(text, 2) == pytest.approx([0.760, 0.776])
    with pytest.raises(MeasureError):
        bench.parse_detector("detector 0 0.760 0.750\ndetector 1 0.776 0.776\n", 2)
    with pytest.raises(MeasureError):
        bench.parse_detector("detector 1 0.776 0.776\n", 2)


def test_parse_offset_midpoint_and_bracket():
    assert bench.parse_offset("bracket 0 1\noffset 0.0003 0.0005\n") == pytest.approx(0.0004)
    assert bench.parse_offset("bracket 0 1\noffset -0.0005 -0.0003\n") == pytest.approx(-0.0004)
    with pytest.raises(MeasureError):
        bench.parse_offset("bracket 1 1\noffset 0.0003 0.0005\n")
    with pytest.raises(MeasureError):
        bench.parse_offset("bracket 0 1\n")


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, 103)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert "seed=103 " in text and "seed=1 " not in text
    assert bench.mismatch_header(text, 104).count("_mismatch") == 5
    with pytest.raises(MeasureError):
        bench.mismatch_header(HEADER.replace(".lib /kit/cornerCAP.lib cap_typ\n", ""), 103)
