#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Model bench: block fits against the whole circuit
# ==============================================================================
# Runs under signoff as a command bench. The model is fitted from the block
# runs alone. The whole-circuit sweep runs last and is only compared with it.

import argparse
import csv
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import measure  # noqa: E402
from model import niscal_model as nm  # noqa: E402
from model.search import CODES  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
CORE_DECK       = HERE / "model_core.sp"
LNA_DECK        = HERE / "model_lna.sp"
VARACTOR_DECK   = HERE / "model_varactor.sp"
DETECTOR_DECK   = HERE / "model_detector.sp"
COMPARATOR_DECK = HERE / "model_comparator.sp"
CIRCUIT_DECK    = HERE / "model_circuit.sp"
CIRCUIT_FILE    = ROOT / "circuits/niscal.sp"

IREF            = 88e-6
PORTS           = ("vin", "vgate", "vsrc", "vout")
PORT_R          = 1.0       # ohm, port termination in series with PORT_C
PORT_C          = 1e-6      # F

# The drawn core is measured with the varactor at code 16 and the varactor
# block's admittance at that code is taken off the gate. Mid-range keeps the
# difference between the drawn and the schematic varactor smallest at the ends.
REFERENCE_CODE  = 16

DETECTOR_STEPS  = (0.06, 0.11, 0.16, 0.21, 0.26)   # V, tone amplitude at out
DETECTOR_DWELL  = 150e-9
DETECTOR_WINDOW = 15e-9
DETECTOR_SETTLE = 0.2e-3    # V, largest drift of a level over its last 30 ns
DETECTOR_SOURCE = 200.0     # ohm, near the LNA's output resistance

COMPARATOR_SEEDS  = (101, 102, 103, 104, 105, 106)
COMPARATOR_BOUND  = 0.012   # V, step range of the bisection
COMPARATOR_TRIALS = 10

DRAWS           = 200
DRAW_SEED       = 1
MISMATCH_LIBS   = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


def mismatch_header(text, seed):
    """The corner header with the kit's mismatch sections and a seed of its own."""
    lines, switched = [], 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name in MISMATCH_LIBS:
            if not fields[2].endswith("_mismatch"):
                fields[2] += "_mismatch"
            line = " ".join(fields)
            switched += 1
        lines.append(line)
    if switched != len(MISMATCH_LIBS):
        raise measure.MeasureError(f"header holds {switched} of the {len(MISMATCH_LIBS)} corner libraries")
    text = "\n".join(lines) + "\n"
    if re.search(r"\bseed=\d+", text):
        return re.sub(r"\bseed=\d+", f"seed={seed}", text)
    return text + f".option seed={seed}\n"


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

def numbers(fields, line):
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise measure.MeasureError(f"garbled line: {line!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"non-finite value in line: {line!r}")
    return values


def parse_ports(text):
    """Port voltages and currents of the four drive runs, one column a drive."""
    voltages = np.full((4, 4), np.nan, dtype=complex)
    currents = np.full((4, 4), np.nan, dtype=complex)
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "port":
            continue
        if len(fields) != 11 or fields[1] not in PORTS or fields[2] not in ("v", "i"):
            raise measure.MeasureError(f"garbled port line: {line!r}")
        values = numbers(fields[3:], line)
        column = PORTS.index(fields[1])
        target = voltages if fields[2] == "v" else currents
        if not np.all(np.isnan(target[:, column])):
            raise measure.MeasureError(f"repeated port line: {line!r}")
        target[:, column] = np.array(values[0::2]) + 1j * np.array(values[1::2])
    if np.any(np.isnan(voltages)) or np.any(np.isnan(currents)):
        raise measure.MeasureError("the port runs are incomplete")
    return voltages, currents


def port_admittance(voltages, currents):
    """Y from the drive runs, I = Y V, so that the terminations need not be ideal."""
    if abs(np.linalg.det(voltages)) < 1e-6:
        raise measure.MeasureError("the port voltages are singular")
    return currents @ np.linalg.inv(voltages)


def parse_tagged(text, tag, count):
    """The numbers after 'tag' on its only line, checked for count."""
    rows = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(rows) != 1 or len(rows[0]) != count:
        raise measure.MeasureError(f"expected one '{tag}' line with {count} values, found {rows}")
    return numbers(rows[0], f"{tag} {' '.join(rows[0])}")


def parse_dc(text):
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["dc"]:
            if len(fields) != 3:
                raise measure.MeasureError(f"garbled dc line: {line!r}")
            levels[fields[1]] = numbers(fields[2:], line)[0]
    for name in ("gate", "src", "out", "idd"):
        if name not in levels:
            raise measure.MeasureError(f"dc level of {name} not printed")
    return levels


def parse_codes(text, tag, width):
    """Rows 'tag code values...' for every code 0 to 31, as an array by code."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        if len(fields) != 2 + width:
            raise measure.MeasureError(f"garbled {tag} line: {line!r}")
        values = numbers(fields[1:], line)
        code = values[0]
        if not code.is_integer() or int(code) in rows:
            raise measure.MeasureError(f"{tag} line with a bad or repeated code: {line!r}")
        rows[int(code)] = values[1:]
    if sorted(rows) != list(range(CODES)):
        raise measure.MeasureError(f"{tag} lines hold codes {sorted(rows)}")
    return np.array([rows[code] for code in range(CODES)])


def parse_code_value(text, tag, code):
    """The value of the only 'tag code value' line, which must be for code."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(rows) != 1 or len(rows[0]) != 3:
        raise measure.MeasureError(f"expected one '{tag}' line, found {rows}")
    found, value = numbers(rows[0][1:], " ".join(rows[0]))
    if found != code:
        raise measure.MeasureError(f"'{tag}' printed for code {found:g}, not {code}")
    return value


def parse_circuit(text, points):
    """Gain at the tone and S11 at each band point, per code, from the sweep."""
    gain = parse_codes(text, "gain", 1)[:, 0]
    s11 = np.full((CODES, points), np.nan)
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["s11"]:
            continue
        if len(fields) != 4:
            raise measure.MeasureError(f"garbled s11 line: {line!r}")
        code, point, value = numbers(fields[1:], line)
        if not (code.is_integer() and point.is_integer() and 0 <= code < CODES and 0 <= point < points):
            raise measure.MeasureError(f"s11 line out of range: {line!r}")
        if not math.isnan(s11[int(code), int(point)]):
            raise measure.MeasureError(f"repeated s11 line: {line!r}")
        s11[int(code), int(point)] = value
    if np.any(np.isnan(s11)):
        raise measure.MeasureError("the sweep lacks S11 points")
    return gain, s11


def parse_detector(text, count):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["detector"]:
            continue
        if len(fields) != 4:
            raise measure.MeasureError(f"garbled detector line: {line!r}")
        step, level, earlier = numbers(fields[1:], line)
        if not step.is_integer() or int(step) in rows:
            raise measure.MeasureError(f"detector line with a bad or repeated step: {line!r}")
        if abs(level - earlier) > DETECTOR_SETTLE:
            raise measure.MeasureError(f"detector level still moving at step {int(step)}: {line!r}")
        rows[int(step)] = level
    if sorted(rows) != list(range(count)):
        raise measure.MeasureError(f"detector lines hold steps {sorted(rows)}")
    return np.array([rows[step] for step in range(count)])


def parse_offset(text):
    """Offset (V) as the mid-point of the last differences either side of the switch."""
    low_decision, high_decision = parse_tagged(text, "bracket", 2)
    if low_decision != 0 or high_decision != 1:
        raise measure.MeasureError("the comparator does not switch within the step range")
    low, high = parse_tagged(text, "offset", 2)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Block runs and fits
# ------------------------------------------------------------------------------

def termination(omega):
    return 1 / (PORT_R + 1 / (1j * omega * PORT_C))


def noise_current(y, density, omega=nm.OMEGA_TONE):
    """Current noise into out (A^2/Hz) from the out-node voltage noise of a port run."""
    impedance = np.linalg.inv(y + termination(omega) * np.eye(4))
    return density ** 2 / abs(impedance[3, 3]) ** 2


def coil_resistance(inductance):
    return nm.OMEGA_TONE * inductance / nm.Q_COIL


def port_run(folder, name, template, values):
    text = decks.run_ngspice(folder, name, decks.fill(template, values))
    y = port_admittance(*parse_ports(text))
    density = parse_tagged(text, "noise", 1)[0]
    return y, density, parse_dc(text)


def code_bits(code, vdd):
    return {f"bit{k}": vdd if code >> k & 1 else 0 for k in range(5)}


def block_values(header, netlist, vdd, coils):
    return {"header": header, "netlist": netlist, "vdd": vdd, "iref": IREF,
            "r_ls": coil_resistance(coils.ls), "r_ld": coil_resistance(coils.ld)}


def varactor_run(folder, header, netlist, vdd, gate_dc):
    values = {"header": header, "netlist": netlist, "vdd": vdd, "gate_dc": gate_dc}
    rows = parse_codes(decks.run_ngspice(folder, "varactor", decks.fill(VARACTOR_DECK, values)), "varactor", 2)
    return rows[:, 0] + 1j * rows[:, 1]


def detector_run(folder, header, netlist, vdd, out_dc):
    points = []
    for step, amplitude in enumerate(DETECTOR_STEPS):
        start = step * DETECTOR_DWELL
        points += [f"{start + (1e-9 if step else 0):.6g} {amplitude}", f"{start + DETECTOR_DWELL:.6g} {amplitude}"]
    values = {
        "header":       header,
        "netlist":      netlist,
        "vdd":          vdd,
        "iref":         IREF,
        "steps":        " ".join(points),
        "out_dc":       out_dc,
        "r_source":     DETECTOR_SOURCE,
        "stop":         len(DETECTOR_STEPS) * DETECTOR_DWELL,
        "count":        len(DETECTOR_STEPS),
        "window_start": DETECTOR_DWELL - DETECTOR_WINDOW - 5e-9,
        "dwell":        DETECTOR_DWELL,
        "window":       DETECTOR_WINDOW,
    }
    text = decks.run_ngspice(folder, "detector", decks.fill(DETECTOR_DECK, values))
    return nm.Detector(np.array(DETECTOR_STEPS), parse_detector(text, len(DETECTOR_STEPS)))


def comparator_runs(folder, header_text, netlist, vdd, level):
    offsets = []
    for seed in COMPARATOR_SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        values = {"header": header, "netlist": netlist, "vdd": vdd, "iref": IREF, "level": level,
                  "bound": COMPARATOR_BOUND, "trials": COMPARATOR_TRIALS}
        text = decks.run_ngspice(folder, f"comparator_seed{seed}", decks.fill(COMPARATOR_DECK, values))
        offsets.append(parse_offset(text))
    return np.array(offsets)


def circuit_run(folder, header, netlist, vdd, noise_code):
    values = {"header": header, "netlist": netlist, "root": ROOT, "vdd": vdd, "iref": IREF,
              "noise_code": noise_code}
    text = decks.run_ngspice(folder, "circuit", decks.fill(CIRCUIT_DECK, values))
    gain, s11 = parse_circuit(text, len(nm.BAND))
    noise = parse_code_value(text, "nf", noise_code)
    return gain, s11, noise


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write_csv(path, model_gain, circuit_gain, model_s11, circuit_s11):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "model_gain_db", "transistor_gain_db", "model_s11_db", "transistor_s11_db"])
        for code in range(CODES):
            writer.writerow([code, f"{model_gain[code]:.4f}", f"{circuit_gain[code]:.4f}",
                             f"{model_s11[code]:.4f}", f"{circuit_s11[code]:.4f}"])


def lna_figures(prefix, lna):
    return {
        f"{prefix}_gm_ms":  abs(lna.gm) * 1e3,
        f"{prefix}_cgs_ff": lna.c_gs * 1e15,
        f"{prefix}_cgd_ff": lna.c_gd * 1e15,
        f"{prefix}_rg_ohm": lna.r_g,
        f"{prefix}_rout_ohm": lna.r_out,
    }


def yield_figures(model, sweep, offsets, draws, seed, spread):
    """Yield over offset draws and, with a spread, over Lg and Ls as well."""
    drawn = nm.offset_draws(offsets, draws, seed)
    outcomes = nm.yield_outcomes(model, drawn, sweep)
    figures = {"yield_pct": nm.yield_percent(outcomes), "yield_draws": draws}
    if spread > 0:
        generator = np.random.default_rng(seed + 1)
        scales = generator.normal(1.0, spread, (draws, 2))
        spread_outcomes = []
        for offset, (lg, ls) in zip(drawn, scales):
            detuned = model.with_coils(lg=lg, ls=ls)
            spread_outcomes += nm.yield_outcomes(detuned, [offset])
        figures["yield_spread_pct"] = nm.yield_percent(spread_outcomes)
        for name, failed in (("s11", lambda o: o.s11_db > nm.S11_MAX_DB),
                             ("gain", lambda o: o.gain_db < nm.GAIN_MIN_DB),
                             ("nf", lambda o: o.nf_db > nm.NF_MAX_DB),
                             ("cal_loss", lambda o: o.loss_db > nm.CAL_LOSS_MAX_DB)):
            figures[f"spread_fail_{name}_pct"] = 100.0 * sum(map(failed, spread_outcomes)) / draws
        figures["coil_spread_pct"] = 100 * spread
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draws", type=int, default=DRAWS, help="comparator offset draws")
    parser.add_argument("--seed", type=int, default=DRAW_SEED, help="seed of the draws")
    parser.add_argument("--coil-spread", type=float, default=0.0,
                        help="relative sigma of Lg and Ls for a second yield figure")
    parser.add_argument("--no-circuit", action="store_true", help="skip the whole-circuit comparison")
    options = parser.parse_args()
    if options.draws < 2 or options.coil_spread < 0:
        raise measure.MeasureError("draws must be 2 or more and the spread positive")

    started = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    decks.spiceinit(folder)
    coils = nm.coils_from_circuit(CIRCUIT_FILE.read_text())
    omega = nm.OMEGA_TONE

    # M1, C_dc and R_L are taken from the drawn core rather than from
    # circuits/lna.sp. With the junction areas that extraction writes, the
    # kit's RF model gives M1 about 30% less Cgs than the schematic instance
    # (209 against 291 fF at tt), which alone moves the gain by more than 1 dB.
    # The schematic block is still run and its fit printed as m1_*.
    values = block_values(header, netlist, vdd, coils)
    core_y, core_density, core_dc = port_run(folder, "core", CORE_DECK,
                                             {**values, **code_bits(REFERENCE_CODE, vdd)})
    lna_y, lna_density, _ = port_run(folder, "lna", LNA_DECK, values)
    varactor = nm.fit_varactor(varactor_run(folder, header, netlist, vdd, core_dc["gate"]))

    core_y[1, 1] -= varactor.admittance(REFERENCE_CODE, omega)
    lna = nm.fit_lna(core_y, noise_current(core_y, core_density))
    schematic_lna = nm.fit_lna(lna_y, noise_current(lna_y, lna_density))

    detector = detector_run(folder, header, netlist, vdd, core_dc["out"])
    model = nm.Model(lna, varactor, detector, coils, temperature)

    # model sweep and its calibration with nominal devices
    sweep = model.sweep()
    search = model.calibrate(sweep[0])
    nominal = nm.outcome(sweep, search.code)

    # comparator offset at the level the tone gives at the nominal code
    amplitude = nm.tone_emf_amplitude() * 10 ** (sweep[0][nominal.code] / 20)
    offsets = comparator_runs(folder, Path(header).read_text(), netlist, vdd, core_dc["out"] + amplitude)

    # Ls raised 20 percent
    raised = model.with_coils(ls=1.2)
    raised_sweep = raised.sweep()
    raised_code = raised.calibrate(raised_sweep[0]).code

    figures = {
        "model_peak_code":    int(np.argmax(sweep[0])),
        "model_search_peak":  search.peak,
        "model_cal_code":     nominal.code,
        "model_range_end":    int(search.range_end),
        "model_gain_db":      nominal.gain_db,
        "model_s11_db":       nominal.s11_db,
        "model_nf_db":        nominal.nf_db,
        "model_cal_loss_db":  nominal.loss_db,
        "s11_ls120_max_db":   float(raised_sweep[1][raised_code]),
        "ls120_cal_code":     raised_code,
        "c_code_0_ff":        varactor.capacitance[0] * 1e15,
        "c_code_31_ff":       varactor.capacitance[CODES - 1] * 1e15,
        "q_code_0":           varactor.quality(0),
        "q_code_31":          varactor.quality(CODES - 1),
        "detector_slope":     detector.slope(amplitude),
        "offset_mean_mv":     float(np.mean(offsets)) * 1e3,
        "offset_sigma_mv":    float(np.std(offsets, ddof=1)) * 1e3,
        "supply_ma":          core_dc["idd"] * 1e3,
        **lna_figures("core", lna),
        **lna_figures("m1", schematic_lna),
    }
    figures.update(yield_figures(model, sweep, offsets, options.draws, options.seed, options.coil_spread))

    # whole circuit, compared only
    if not options.no_circuit:
        circuit_gain, circuit_s11, circuit_nf = circuit_run(folder, header, netlist, vdd, nominal.code)
        circuit_s11_max = circuit_s11.max(axis=1)
        schematic_model = nm.Model(schematic_lna, varactor, detector, coils, temperature)
        schematic_gain = [schematic_model.gain_db(code) for code in range(CODES)]
        figures.update({
            "gain_error_db":            nm.worst_difference(sweep[0], circuit_gain),
            "s11_error_db":             nm.worst_difference(sweep[1], circuit_s11_max),
            "nf_error_db":              abs(nominal.nf_db - circuit_nf),
            "transistor_nf_db":         circuit_nf,
            "transistor_peak_code":     int(np.argmax(circuit_gain)),
            "transistor_cal_loss_db":   float(np.max(circuit_gain) - circuit_gain[nominal.code]),
            "transistor_s11_db":        float(circuit_s11_max[nominal.code]),
            "gain_error_schematic_db":  nm.worst_difference(schematic_gain, circuit_gain),
        })
        write_csv(folder / "model_vs_transistor.csv", sweep[0], circuit_gain, sweep[1], circuit_s11_max)

    figures["run_time_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, decks.DeckError, nm.ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
