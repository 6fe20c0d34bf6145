#!/usr/bin/env python3
# ==============================================================================
# plots.py  Gain and S11 against code from a calibrate run
# ==============================================================================
# Writes doc/gain_s11_tt.png from the "name = value" lines that the calibrate
# bench prints (its command.log, or a copy of it).

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "build/signoff/niscal.sim.calibrate/spec/calibrate/tt/command.log"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", default=str(DEFAULT), help="printed figures of one calibrate run")
    parser.add_argument("--out", default=str(ROOT / "doc/gain_s11_tt.png"))
    parser.add_argument("--title", default="tt, schematic, calibrate bench")
    options = parser.parse_args()

    keys = [f"gain_code_{c}_db" for c in range(32)] + [f"s11_code_{c}_db" for c in range(32)]
    keys += ["cal_code"]
    figures = measure.parse_results(Path(options.log).read_text(), keys)
    codes = list(range(32))
    gain = [figures[f"gain_code_{c}_db"] for c in codes]
    s11 = [figures[f"s11_code_{c}_db"] for c in codes]
    landing = int(figures["cal_code"])

    figure, left = plt.subplots(figsize=(6, 3.2), dpi=100)
    left.plot(codes, gain, "o-", color="tab:blue", markersize=3)
    left.set_xlabel("varactor code")
    left.set_ylabel("gain at 2.44 GHz (dB)", color="tab:blue")
    right = left.twinx()
    right.plot(codes, s11, "s-", color="tab:red", markersize=3)
    right.axhline(-10, color="tab:red", linestyle=":", linewidth=1)
    right.set_ylabel("worst S11, 2.40 to 2.48 GHz (dB)", color="tab:red")
    left.axvline(landing, color="grey", linestyle="--", linewidth=1)
    left.set_title(f"{options.title}; calibrated code {landing}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
