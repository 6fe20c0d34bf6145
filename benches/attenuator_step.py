#!/usr/bin/env python3
# ==============================================================================
# attenuator_step.py  Detector step and settling from the attenuator
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONE          = 2.44e9
BAND          = 0.05e-3
LEVEL_PERIODS = 5
PERIOD_POINTS = 32


def period_mean(time, value, frequency=TONE):
    """Running mean over the last tone period, on a uniform grid.

    The ripple of hold at the tone is wider than the settling band, so the
    band is judged on this mean.
    """
    step = 1 / (frequency * PERIOD_POINTS)
    grid = np.arange(time[0], time[-1], step)
    if len(grid) <= PERIOD_POINTS:
        raise measure.MeasureError("record shorter than one tone period")
    wave = np.interp(grid, time, value)
    kernel = np.ones(PERIOD_POINTS + 1)
    kernel[[0, -1]] = 0.5
    kernel /= PERIOD_POINTS
    return grid[PERIOD_POINTS:], np.convolve(wave, kernel, mode="valid")


def state_edges(time, control):
    """Rising and falling edge of the attenuator control, one of each."""
    level = 0.5 * float(np.max(control))
    rising = measure.crossings(time, control, level, rising=True)
    falling = measure.crossings(time, control, level, rising=False)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise measure.MeasureError(
            f"expected one rising then one falling edge, found {len(rising)} and {len(falling)}")
    return float(rising[0]), float(falling[0])


def settle_time(grid, smooth, edge, end, final, band=BAND):
    """Time from the edge to the last exit of the period mean from final plus or minus band."""
    window = (grid > edge) & (grid <= end)
    if not np.any(window):
        raise measure.MeasureError(f"no samples between {edge:.4g} s and {end:.4g} s")
    outside = np.flatnonzero(window & (np.abs(smooth - final) > band))
    if len(outside) == 0:
        return 0.0
    return float(grid[outside[-1]] - edge)


def step_figures(time, control, hold, frequency=TONE):
    """Hold off less hold on (mean of the two edges) and the settling after each edge."""
    rise, fall = state_edges(time, control)
    end = float(time[-1])
    span = LEVEL_PERIODS / frequency
    levels = [measure.window_mean(time, hold, stop - span, stop) for stop in (rise, fall, end)]
    first_off, on, second_off = levels

    grid, smooth = period_mean(time, hold, frequency)
    return {
        "det_step_mv": 1e3 * ((first_off - on) + (second_off - on)) / 2,
        "det_settle_on_ns": 1e9 * settle_time(grid, smooth, rise, fall, on),
        "det_settle_off_ns": 1e9 * settle_time(grid, smooth, fall, end, second_off),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_wrdata(folder / "step.txt", ["latt", "hold"])
    for name, value in step_figures(time, wave["latt"], wave["hold"]).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"attenuator_step: {error}", file=sys.stderr)
        sys.exit(1)
