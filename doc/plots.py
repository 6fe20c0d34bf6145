#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots from the calibrate, model and S-parameter runs
# ==============================================================================
# Reads what the benches leave in their run folders and writes small PNGs
# into doc/. Each plot's title names its source. `make plots` runs it on the
# folders that `signoff run` of signoff/niscal.toml and `make touchstone`
# leave.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from calibrate import WAVES  # noqa: E402
import touchstone  # noqa: E402

RUNS    = ROOT / "build/signoff/niscal/spec"
CODES   = list(range(32))
COLORS  = ["tab:orange", "tab:blue", "tab:green", "tab:red", "tab:purple"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

DEFAULT_CODE_RUNS = [
    ("Lg 6.8 nH", RUNS / "calibrate_lg085/tt/command.log"),
    ("Lg 8.0 nH", RUNS / "calibrate/tt/command.log"),
    ("Lg 9.2 nH", RUNS / "calibrate_lg115/tt/command.log"),
]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_code_sweep(path):
    keys = [f"gain_code_{c}_db" for c in CODES] + [f"s11_code_{c}_db" for c in CODES] + ["cal_code"]
    figures = measure.parse_results(Path(path).read_text(), keys)
    gain = [figures[f"gain_code_{c}_db"] for c in CODES]
    s11 = [figures[f"s11_code_{c}_db"] for c in CODES]
    return gain, s11, int(figures["cal_code"])


def read_model_table(path):
    columns = ["code", "model_gain_db", "transistor_gain_db", "model_s11_db", "transistor_s11_db"]
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in columns):
        raise measure.MeasureError(f"{path}: expected the columns {', '.join(columns)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error


def parse_labelled(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=PATH, got {text!r}")
    return label, Path(path)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_codes(runs, out, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for (label, path), color in zip(runs, COLORS):
        gain, s11, landing = read_code_sweep(path)
        peak = max(gain)
        top.plot(CODES, [value - peak for value in gain], "o-", color=color, markersize=3, label=label)
        bottom.plot(CODES, s11, "s-", color=color, markersize=3, label=f"{label}, held code {landing}")
        bottom.plot([landing], [s11[landing]], "k*", markersize=9)
    top.set_ylabel("gain less its peak (dB)")
    top.legend(fontsize=8)
    bottom.axhline(-10, color="grey", linestyle=":", linewidth=1)
    bottom.set_ylabel("worst S11, 2.40-2.48 GHz (dB)")
    bottom.set_xlabel("varactor code")
    bottom.legend(fontsize=7)
    top.set_title(f"{title}; star: held code", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_transient(path, vdd, out, title):
    t, wave = measure.read_wrdata(path, WAVES)
    code = sum((wave[f"c{k}"] > vdd / 2).astype(int) << k for k in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.step(t * 1e6, code, where="post", color="tab:blue")
    top.set_ylabel("varactor code")
    top.set_ylim(-1, 32)
    bottom.plot(t * 1e6, wave["hold"] * 1e3, color="tab:orange", linewidth=0.8, label="hold")
    bottom.plot(t * 1e6, wave["prev"] * 1e3, color="tab:green", linewidth=0.8, label="prev")
    done = measure.first_crossing(t, wave["done"], vdd / 2)
    for axis in (top, bottom):
        axis.axvline(done * 1e6, color="grey", linestyle=":", linewidth=1)
    # The levels differ by millivolts, so the axis spans the settled levels
    # and leaves the switch transients and the start-up off the plot.
    middle = np.median(wave["hold"][t > done / 4]) * 1e3
    bottom.set_ylim(middle - 40, middle + 30)
    bottom.set_ylabel("detector level (mV)")
    bottom.set_xlabel("time from the start of the run (us); dotted: done")
    bottom.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_corners(folder, out, title):
    import skrf
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner, color in zip(CORNERS, COLORS):
        path = Path(folder) / f"niscal_{corner}.s2p"
        try:
            net = skrf.Network(str(path))
        except (OSError, ValueError) as error:
            raise measure.MeasureError(f"cannot read {path}: {error}") from error
        frequency = net.f
        gain = touchstone.emf_gain_db(frequency, net.y)
        s11 = touchstone.loaded_s11_db(frequency, net.y)
        top.plot(frequency / 1e9, gain, color=color, label=corner)
        bottom.plot(frequency / 1e9, s11, color=color, label=corner)
    for axis in (top, bottom):
        axis.axvspan(2.40, 2.48, color="grey", alpha=0.15)
    top.set_ylabel("gain, EMF to mixer load (dB)")
    top.legend(fontsize=8)
    bottom.axhline(-10, color="grey", linestyle=":", linewidth=1)
    bottom.set_ylabel("S11 into the mixer load (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_model(path, out, title):
    table = read_model_table(path)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(table["code"], table["transistor_gain_db"], "o", color="tab:blue", markersize=3, label="transistors")
    top.plot(table["code"], table["model_gain_db"], "-", color="tab:orange", label="model")
    bottom.plot(table["code"], table["transistor_s11_db"], "o", color="tab:blue", markersize=3, label="transistors")
    bottom.plot(table["code"], table["model_s11_db"], "-", color="tab:orange", label="model")
    top.set_ylabel("gain at 2.44 GHz (dB)")
    top.legend(fontsize=8)
    bottom.set_ylabel("worst S11, 2.40-2.48 GHz (dB)")
    bottom.set_xlabel("varactor code")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", nargs="*", type=parse_labelled, default=DEFAULT_CODE_RUNS,
                        help="LABEL=PATH of calibrate command.log files")
    parser.add_argument("--codes-title", default="tt, extracted core, calibrate benches of signoff run")
    parser.add_argument("--transient", type=Path, default=RUNS / "calibrate/tt/tran.txt")
    parser.add_argument("--transient-title", default="tt, extracted core, calibrate bench")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the transient run")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "doc/touchstone")
    parser.add_argument("--touchstone-title", default="extracted core at the held code of each corner, make touchstone")
    parser.add_argument("--model", type=Path, default=RUNS / "model/tt/model_vs_transistor.csv")
    parser.add_argument("--model-title", default="tt, model bench of signoff run, extracted core")
    parser.add_argument("--only", nargs="*", choices=["codes", "transient", "corners", "model"],
                        default=["codes", "transient", "corners", "model"])
    options = parser.parse_args()

    doc = ROOT / "doc"
    if "codes" in options.only:
        plot_codes(options.codes, doc / "gain_s11_code.png", options.codes_title)
    if "transient" in options.only:
        plot_transient(options.transient, options.vdd, doc / "calibration_transient.png", options.transient_title)
    if "corners" in options.only:
        plot_corners(options.touchstone, doc / "gain_s11_frequency.png", options.touchstone_title)
    if "model" in options.only:
        plot_model(options.model, doc / "model_vs_transistors.png", options.model_title)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
