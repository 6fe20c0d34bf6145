#!/usr/bin/env python3
# ==============================================================================
# iip3_post.py  Input IP3 from the two-tone transient
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONES     = (2.440e9, 2.445e9)
TONE_DBM  = -35.0
WINDOW    = (200e-9, 600e-9)


def iip3_dbm(time, out, tones=TONES, tone_dbm=TONE_DBM, window=WINDOW):
    """Per-tone input power plus half the gap to the larger third-order product."""
    low, high = tones
    fundamental = [measure.tone_amplitude(time, out, f, *window) for f in (low, high)]
    products = [measure.tone_amplitude(time, out, f, *window) for f in (2 * low - high, 2 * high - low)]
    gap = measure.db20(math.sqrt(fundamental[0] * fundamental[1]) / max(products))
    return tone_dbm + gap / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_wrdata(folder / "iip3.txt", ["out"])
    print(f"iip3_dbm = {iip3_dbm(time, wave['out']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        sys.exit(1)
