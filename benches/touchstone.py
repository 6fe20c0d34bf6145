#!/usr/bin/env python3
# ==============================================================================
# touchstone.py  Two-port S-parameters at the held code
# ==============================================================================
# Runs under signoff as a command bench of benches/touchstone.toml, outside CI.
# The closed loop is not run here, so the code is taken from HELD_CODES.

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import calibrate  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
from model.search import landing_rule  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
DECK       = HERE / "touchstone.sp"
F_CHECK    = 2.44e9
R_SOURCE   = 50.0
R_MIXER    = 2e3
C_MIXER    = 200e-15
GAIN_AGREE = 0.1            # dB, two-port gain against the sweep's gain

# Codes held by the calibrate bench's closed loops, nominal Lg, no mismatch
HELD_RUN   = "CI run of 2026-12-24, commit a2289ab"
HELD_CODES = {"tt": 15, "ss_hot": 11, "ss_cold": 8, "ff_cold": 18}


# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

def read_port(path):
    """Frequency and two complex admittances from a wrdata file with names."""
    try:
        lines = Path(path).read_text().splitlines()
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split()[0] != "frequency":
        raise measure.MeasureError(f"{path}: no column names")
    if data.shape[0] < 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected rows of 5 finite columns")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: frequency is not increasing")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def admittance(port1, port2):
    """Y matrix (frequency, 2, 2) from the runs driven at port 1 and at port 2."""
    f1, y11, y21 = port1
    f2, y12, y22 = port2
    if f1.shape != f2.shape or not np.allclose(f1, f2, rtol=1e-9):
        raise measure.MeasureError("the two port runs have different frequencies")
    y = np.empty((len(f1), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
    return f1, y


def emf_gain_db(frequency, y, r_source=R_SOURCE, r_load=R_MIXER, c_load=C_MIXER):
    """Voltage gain from the source EMF to a parallel RC load at port 2."""
    y_source = 1 / r_source
    y_load = 1 / r_load + 2j * np.pi * frequency * c_load
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    determinant = (y11 + y_source) * (y22 + y_load) - y12 * y21
    v2 = -y21 * y_source / determinant
    return 20 * np.log10(np.abs(v2))


def loaded_s11_db(frequency, y, r_load=R_MIXER, c_load=C_MIXER, r_source=R_SOURCE):
    """S11 at port 1 with a parallel RC load at port 2, as the LNA sees its mixer."""
    y_load = 1 / r_load + 2j * np.pi * frequency * c_load
    y_in = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + y_load)
    z_in = 1 / y_in
    return 20 * np.log10(np.abs((z_in - r_source) / (z_in + r_source)))


def network(frequency, y, title):
    import skrf
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                       s=skrf.network.y2s(y, z0=R_SOURCE), z0=R_SOURCE, name="niscal")
    net.comments = title
    return net


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.spiceinit(folder)

    _, gain, s11, _ = calibrate.small_signal(folder, header, netlist, vdd, 0, "8n")
    peak = measure.code_sweep_figures(gain, s11, 0)["peak_code"]
    if corner not in HELD_CODES:
        raise measure.MeasureError(f"no held code is recorded for corner {corner}")
    code = HELD_CODES[corner]
    rule = landing_rule(gain)

    values = {"header": header, "netlist": netlist, "root": ROOT, "vdd": vdd, "reference": calibrate.IREF}
    values.update({f"bit{k}": vdd if code >> k & 1 else 0 for k in range(5)})
    decks.run_ngspice(folder, "touchstone", decks.fill(DECK, values))
    frequency, y = admittance(read_port(folder / "port1.txt"), read_port(folder / "port2.txt"))

    check = float(np.interp(F_CHECK, frequency, emf_gain_db(frequency, y)))
    sweep_gain, _ = measure.sweep_at(gain, s11, code)
    if abs(check - sweep_gain) > GAIN_AGREE:
        raise measure.MeasureError(f"two-port gain {check:.3f} dB against {sweep_gain:.3f} dB of the sweep")

    title = (f"NISCAL LNA, corner {corner}, varactor code {code}, held by the closed loop in the {HELD_RUN}"
             f" (landing rule {rule}, gain peak {peak} on this sweep)\n"
             "port 1: rfin ahead of Lg; port 2: LNA output, mixer load not included; 50 ohm reference\n"
             "extracted core, schematic bias, DAC and coils; written by benches/touchstone.py (make touchstone)")
    net = network(frequency, y, title)
    net.write_touchstone(f"niscal_{corner}", dir=folder, skrf_comment=False,
                         format_spec_A="{:.7e}", format_spec_B="{:.7e}", format_spec_freq="{:.0f}")

    band = (frequency >= 2.4e9 - 1) & (frequency <= 2.48e9 + 1)
    s11_50 = 20 * np.log10(np.abs(net.s[band, 0, 0]))
    print(f"touchstone_code = {code}")
    print(f"rule_code = {rule}")
    print(f"peak_code = {peak}")
    print(f"s11_max_db = {loaded_s11_db(frequency, y)[band].max():.6g}")
    print(f"s11_50ohm_max_db = {s11_50.max():.6g}")
    print(f"gain_db = {check:.6g}")
    print(f"gain_sweep_db = {sweep_gain:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, decks.DeckError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)
