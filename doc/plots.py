#!/usr/bin/env python3
# ==============================================================================
# plots.py  Gain and S11 against code from calibrate runs
# ==============================================================================
# Reads the "name = value" lines that the calibrate benches print (their
# command.log files under the folder that `signoff run` of signoff/niscal.toml
# leaves) and writes doc/gain_s11_tt.png.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
RUNS  = ROOT / "build/signoff/niscal/spec"
CODES = list(range(32))

DEFAULT_RUNS = [
    ("Lg 6.8 nH", RUNS / "calibrate_lg085/tt/command.log"),
    ("Lg 8.0 nH", RUNS / "calibrate/tt/command.log"),
    ("Lg 9.2 nH", RUNS / "calibrate_lg115/tt/command.log"),
]


def read_run(path):
    keys = [f"gain_code_{c}_db" for c in CODES] + [f"s11_code_{c}_db" for c in CODES] + ["cal_code"]
    figures = measure.parse_results(Path(path).read_text(), keys)
    gain = [figures[f"gain_code_{c}_db"] for c in CODES]
    s11 = [figures[f"s11_code_{c}_db"] for c in CODES]
    return gain, s11, int(figures["cal_code"])


def parse_run(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=PATH, got {text!r}")
    return label, Path(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", type=parse_run, help="LABEL=PATH of a calibrate command.log")
    parser.add_argument("--out", default=str(ROOT / "doc/gain_s11_tt.png"))
    parser.add_argument("--title", default="tt, extracted core, calibrate benches")
    options = parser.parse_args()
    runs = options.runs or DEFAULT_RUNS

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for (label, path), color in zip(runs, ["tab:orange", "tab:blue", "tab:green", "tab:red", "tab:purple"]):
        gain, s11, landing = read_run(path)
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
    top.set_title(f"{options.title}; star: code held after calibration", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
