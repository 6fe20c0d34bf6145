#!/usr/bin/env python3
# ==============================================================================
# calibrate.py  Closed-loop calibration bench and 32-code sweep
# ==============================================================================
# Runs under signoff as a command bench. The closed loop runs first, with the
# search in cosimulation; the small-signal runs are a second deck because the
# cosimulation does not survive into a later analysis of the same deck.

import argparse
import os
import subprocess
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
from model.search import CAL_CLOCKS, DECISIONS, PEAK_DECISIONS, RESET_CODE, landing_rule  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
LOOP_DECK   = HERE / "calibrate_loop.sp"
AC_DECK     = HERE / "calibrate_ac.sp"

# The tone and clock are also written in the loop deck, and both must match.
F_TONE      = 2.44e9
CLOCK       = 31.25e-9      # 32 MHz
# Reset is released 1 ns after a rising edge, the latest release that the
# synchroniser still counts from the next edge, so cal_time is its worst case.
AFTER_EDGE  = 1e-9
RESET_END   = 2 * CLOCK + AFTER_EDGE
# done rises about 1 ns after its clock edge through the bridges, so the
# record runs 5 ns past the measurement window.
AFTER_DONE  = 65e-9
STEP_SETTLE = 40e-9         # DAC and gate after the last code step, detector off
WINDOW_END  = 60e-9         # 20 ns, 49 periods of the tone
IREF        = 88e-6
PROBES      = ["xtop.xbias.xm1r", "xtop.xcmp.xmip", "xtop.xcmp.xmin", "xtop.xdac.xsb4"]

# Columns of the loop deck's wrdata after time, in its order; doc/plots.py
# reads the same file through this list.
WAVES       = ["out", "emf", "idd", "done", "c0", "c1", "c2", "c3", "c4", "range_end", "hold", "prev",
               "strobe", "sample", "track", "atten"]

MIDWAY      = 24            # clock at which the reset-midway run asserts reset


def probe_values(text):
    values = []
    for device in PROBES:
        key = f"@n.{device}.nsg13_lv_nmos[delvto]"
        lines = [line for line in text.splitlines() if line.strip().startswith(key)]
        if not lines:
            raise measure.MeasureError(f"{key} was not printed")
        values.append(float(lines[-1].split("=")[1]))
    return np.array(values)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def reset_source(vdd, release, midway):
    points = f"0 0 {release} 0 {release + 100e-12} {vdd}"
    if midway:
        start = release + MIDWAY * CLOCK
        points += f" {start} {vdd} {start + 100e-12} 0 {start + 2 * CLOCK} 0 {start + 2 * CLOCK + 100e-12} {vdd}"
    return f"pwl({points})"


def release_time(wait_clocks, after_edge=AFTER_EDGE):
    """Release of reset, after_edge past the rising edge wait_clocks after the plain run's."""
    if wait_clocks < 0 or not 0 < after_edge < CLOCK / 2:
        raise measure.MeasureError(f"no release {wait_clocks} clocks and {after_edge} s after an edge")
    return (2 + wait_clocks) * CLOCK + after_edge


def transient_deck(header, netlist, vdd, vvp, stop, lg, release, ramp, midway):
    supply = f"pwl(0 0 {ramp} {vdd})" if ramp else vdd
    return decks.fill(LOOP_DECK, {
        "header":    header,
        "netlist":   netlist,
        "root":      ROOT,
        "lg":        lg,
        "vdd":       vdd,
        "supply":    supply,
        "reference": IREF,
        "threshold": vdd / 2,
        "reset":     reset_source(vdd, release, midway),
        "vvp":       vvp,
        "stop":      stop,
    })


def flag_at_end(time, value, vdd):
    """Logic level of a bridged flag at the last time point, 0 or 1."""
    if len(time) < 2 or len(time) != len(value):
        raise measure.MeasureError("the flag has no record")
    return measure.bits_to_code([value[-1]], vdd)


def closed_loop(folder, header, netlist, vdd, lg, ramp=0, wait_clocks=0, after_edge=AFTER_EDGE, midway=False):
    vvp = folder / "niscal_cosim.vvp"
    sources = [ROOT / "rtl/niscal_search.sv", ROOT / "rtl/niscal_cosim.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {build.stderr}")

    release = release_time(wait_clocks, after_edge)
    start = release + ((MIDWAY + 2) * CLOCK if midway else 0)
    stop = start + CAL_CLOCKS * CLOCK + AFTER_DONE
    deck = transient_deck(header, netlist, vdd, vvp, stop, lg, release, ramp, midway)
    text = decks.run_ngspice(folder, "transient", deck)
    t, wave = measure.read_wrdata(folder / "tran.txt", WAVES)

    t_done = measure.first_crossing(t, wave["done"], vdd / 2, after=start)
    window = (t_done + STEP_SETTLE, t_done + WINDOW_END)
    if window[1] > t[-1]:
        raise measure.MeasureError("the record ends before done plus 60 ns")
    out = measure.tone_amplitude(t, wave["out"], F_TONE, *window)
    emf = measure.tone_amplitude(t, wave["emf"], F_TONE, *window)
    code = measure.bits_to_code([np.interp(window[1], t, wave[f"c{k}"]) for k in range(5)], vdd)
    power = vdd * measure.window_mean(t, -wave["idd"], *window)
    at = measure.strobe_times(t, wave["strobe"], wave["track"], vdd / 2, DECISIONS, after=start)
    prev = np.interp(at, t, wave["prev"])
    differences = np.interp(at, t, wave["hold"]) - prev
    figures = {
        "loop_points": measure.transient_points(text),
        "op_fallback": int(bool(decks.operating_point_fallbacks((folder / "transient.log").read_text()))),
        "cal_time_us": (t_done - start) * 1e6,
        "cal_code": code,
        "range_end": flag_at_end(t, wave["range_end"], vdd),
        "loop_gain_db": measure.db20(out / emf),
        "power_mw": power * 1e3,
        "reference_spread_mv": measure.spread(prev[PEAK_DECISIONS:]) * 1e3,
    }
    for decision, difference in enumerate(differences, start=1):
        figures[f"strobe_{decision}_mv"] = difference * 1e3
    return figures, probe_values(text)


# ------------------------------------------------------------------------------
# Small signal at the calibrated code and over all codes
# ------------------------------------------------------------------------------

def small_signal_deck(header, netlist, vdd, code, lg):
    values = {
        "header":    header,
        "netlist":   netlist,
        "root":      ROOT,
        "lg":        lg,
        "vdd":       vdd,
        "reference": IREF,
    }
    values.update({f"bit{k}": vdd if code >> k & 1 else 0 for k in range(5)})
    return decks.fill(AC_DECK, values)


def small_signal(folder, header, netlist, vdd, code, lg):
    text = decks.run_ngspice(folder, "small_signal", small_signal_deck(header, netlist, vdd, code, lg))
    noise = measure.parse_results(text, ["nf_db"])
    gain, s11 = measure.parse_sweep(text)
    return noise, gain, s11, probe_values(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lg", default="8n", help="input coil, to detune the network")
    parser.add_argument("--ramp", type=float, default=0,
                        help="vdd ramp from zero in seconds, iref steady; 0 starts from the operating point")
    parser.add_argument("--wait-clocks", type=int, default=0,
                        help="clocks by which the release of reset is delayed")
    parser.add_argument("--after-edge", type=float, default=AFTER_EDGE,
                        help="release of reset after its rising clock edge, in seconds")
    parser.add_argument("--reset-midway", action="store_true", help="reset once in mid-search")
    parser.add_argument("--reset-code", action="store_true",
                        help="only the small-signal runs at the reset code, no closed loop")
    options = parser.parse_args()

    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.spiceinit(folder)

    if options.reset_code:
        print_figures(reset_code_figures(folder, header, netlist, vdd, options.lg, started))
        return

    loop, drawn_loop = closed_loop(folder, header, netlist, vdd, options.lg,
                                   options.ramp, options.wait_clocks, options.after_edge,
                                   options.reset_midway)
    cal_code = loop["cal_code"]
    noise, gain, s11, drawn_small = small_signal(folder, header, netlist, vdd, cal_code, options.lg)
    if not np.allclose(drawn_loop, drawn_small, rtol=1e-6, atol=1e-9):
        raise measure.MeasureError(f"decks drew different devices: {drawn_loop} against {drawn_small}")

    gain_cal, s11_cal = measure.sweep_at(gain, s11, cal_code)
    figures = {"s11_max_db": s11_cal, "gain_db": gain_cal, **noise}
    figures.update(loop)
    sweep = measure.code_sweep_figures(gain, s11, cal_code)
    figures.update(sweep)

    # reset code, and the landing rule on this run's own sweep
    rule = landing_rule(gain)
    figures["reset_code"] = RESET_CODE
    figures["gain_reset_db"], figures["s11_reset_db"] = measure.sweep_at(gain, s11, RESET_CODE)
    figures["rule_code"] = rule
    figures["landing_error"] = abs(cal_code - rule)
    _, figures["s11_rule_db"] = measure.sweep_at(gain, s11, rule)

    for code in range(32):
        figures[f"gain_code_{code}_db"] = gain[code]
        figures[f"s11_code_{code}_db"] = s11[code]
    figures["run_time_s"] = time.time() - started
    print_figures(figures)


def reset_code_figures(folder, header, netlist, vdd, lg, started):
    """Noise, gain and S11 at the reset code, and the 32-code sweep, in a minute."""
    noise, gain, s11, _ = small_signal(folder, header, netlist, vdd, RESET_CODE, lg)
    gain_reset, s11_reset = measure.sweep_at(gain, s11, RESET_CODE)
    figures = {"reset_code": RESET_CODE, "s11_max_db": s11_reset, "gain_db": gain_reset, **noise}
    figures.update(measure.code_sweep_figures(gain, s11, RESET_CODE))
    figures["rule_code"] = landing_rule(gain)
    figures["run_time_s"] = time.time() - started
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, decks.DeckError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
