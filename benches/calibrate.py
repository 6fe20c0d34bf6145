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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
F_TONE      = 2.44e9
EMF_PEAK    = 0.02          # -30 dBm available from 50 ohm
CLOCK       = 31.25e-9      # 32 MHz
RESET_END   = 2 * CLOCK
CAL_CLOCKS  = 56
AFTER_DONE  = 100e-9
IREF        = 88e-6
BAND        = (2.40e9, 2.48e9, 9)
PROBES      = ["xtop.xlna.xm1", "xtop.xcmp.xmip", "xtop.xcmp.xmin", "xtop.xvar.xmv"]

RAMP        = 1e-6          # supply and reference ramp of the power-up run
MIDWAY      = 24            # clock at which the reset-midway run asserts reset

TOP = """
.include {root}/circuits/inductor_q10.sp
.include {root}/circuits/niscal.sp

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck better vdd 0 niscal lg={lg}
Vdd   vdd  0    {supply}
Iref  vdd  iref {reference}
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0
"""


def top(vdd, lg, powerup=False):
    if powerup:
        supply = f"pwl(0 0 {RAMP} {vdd})"
        reference = f"pwl(0 0 {RAMP} {IREF})"
    else:
        supply, reference = vdd, IREF
    return TOP.format(root=ROOT, lg=lg, supply=supply, reference=reference)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise measure.MeasureError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise measure.MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


def probe_lines():
    return "\n".join(f"print @n.{device}.nsg13_lv_nmos[delvto]" for device in PROBES)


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


def transient_deck(header, netlist, vdd, vvp, stop, lg, release, powerup, midway):
    return f"""* niscal closed-loop calibration
.include {header}
.include {netlist}
{top(vdd, lg, powerup)}
Vtone  emf  0    sin(0 {EMF_PEAK} {F_TONE})
Rs     emf  rfin 50

* clock and reset
Vclk   clk  0    pulse(0 {vdd} 0 100p 100p {CLOCK / 2 - 100e-12} {CLOCK})
Vrst   rstn 0    {reset_source(vdd, release, midway)}

* Search logic in cosimulation. The input bridge has one threshold, because a
* level between two thresholds reaches the logic as x, and 0 to x to 1 would be
* two rising clock edges.
Ain    [better rstn clk] [dbetter drstn dclk] bridge_in
Alogic [dbetter drstn dclk] [ddone dck dsa dtr den d4 d3 d2 d1 d0] search
Aout   [ddone dck dsa dtr den d4 d3 d2 d1 d0] [done lck lsa ltr len lc4 lc3 lc2 lc1 lc0] bridge_out
.model bridge_in  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model search     d_cosim(simulation="ivlng" sim_args=["{vvp}"])

.options method=trap reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
save v(out) v(emf) i(vdd) v(done) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4)
tran 10p {stop} 0 10p
wrdata tran.txt v(out) v(emf) i(vdd) v(done) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4)
{probe_lines()}
.endc
.end
"""


def closed_loop(folder, header, netlist, vdd, lg, powerup=False, midway=False):
    vvp = folder / "niscal_cosim.vvp"
    sources = [ROOT / "rtl/niscal_search.sv", ROOT / "rtl/niscal_cosim.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {build.stderr}")

    release = RESET_END + (RAMP if powerup else 0)
    start = release + ((MIDWAY + 2) * CLOCK if midway else 0)
    stop = start + CAL_CLOCKS * CLOCK + AFTER_DONE + 2 * CLOCK
    deck = transient_deck(header, netlist, vdd, vvp, stop, lg, release, powerup, midway)
    text = run_ngspice(folder, "transient", deck)
    names = ["out", "emf", "idd", "done", "c0", "c1", "c2", "c3", "c4"]
    t, wave = measure.read_wrdata(folder / "tran.txt", names)

    t_done = measure.first_crossing(t, wave["done"], vdd / 2, after=start)
    window = (t_done, t_done + AFTER_DONE)
    if window[1] > t[-1]:
        raise measure.MeasureError("the record ends before done plus 100 ns")
    out = measure.tone_amplitude(t, wave["out"], F_TONE, *window)
    emf = measure.tone_amplitude(t, wave["emf"], F_TONE, *window)
    code = measure.bits_to_code([np.interp(window[1], t, wave[f"c{k}"]) for k in range(5)], vdd)
    power = vdd * measure.window_mean(t, -wave["idd"], *window)
    return {
        "cal_time_us": (t_done - start) * 1e6,
        "cal_code": code,
        "loop_gain_db": measure.db20(out / emf),
        "power_mw": power * 1e3,
    }, probe_values(text)


# ------------------------------------------------------------------------------
# Small signal at the calibrated code and over all codes
# ------------------------------------------------------------------------------

def small_signal_deck(header, netlist, vdd, code, lg):
    bits = "\n".join(f"Vc{k}    lc{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    sweep_bits = "\n".join(
        f"    let level = {vdd} * (floor($code / {2 ** k}) - 2 * floor($code / {2 ** (k + 1)}))\n"
        f"    alter vc{k} dc = $&level"
        for k in range(5))
    return f"""* niscal small signal
.include {header}
.include {netlist}
{top(vdd, lg)}
Vs     emf  0    dc 0 ac 1
Rs     emf  rfin 50 temp=16.85
{bits}
Ven    len  0    0
Vtr    ltr  0    0
Vsa    lsa  0    0
Vck    lck  0    0

.options sparse rshunt=1e12
.control
op
{probe_lines()}

ac lin {BAND[2]} {BAND[0]} {BAND[1]}
let zin = v(rfin) / (-i(vs))
let s11 = db((zin - 50) / (zin + 50))
let s11max = vecmax(s11)
let gain = db(v(out)[{BAND[2] // 2}])
echo s11_max_db = $&s11max
echo gain_db = $&gain

noise v(out) vs lin 1 {F_TONE} {F_TONE}
let nf = 20 * log10(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
echo nf_db = $&nf

foreach code {" ".join(str(c) for c in range(32))}
{sweep_bits}
    ac lin {BAND[2]} {BAND[0]} {BAND[1]}
    let zin = v(rfin) / (-i(vs))
    let s11 = db((zin - 50) / (zin + 50))
    let s11max = vecmax(s11)
    let gain = db(v(out)[{BAND[2] // 2}])
    echo sweep $code $&gain $&s11max
end
.endc
.end
"""


def parse_sweep(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("sweep "):
            fields = line.split()
            if len(fields) != 4:
                raise measure.MeasureError(f"garbled sweep line: {line!r}")
            try:
                code, gain, s11 = int(float(fields[1])), float(fields[2]), float(fields[3])
            except ValueError as error:
                raise measure.MeasureError(f"garbled sweep line: {line!r}") from error
            rows[code] = (gain, s11)
    if sorted(rows) != list(range(32)):
        raise measure.MeasureError(f"sweep has codes {sorted(rows)}")
    return [rows[c][0] for c in range(32)], [rows[c][1] for c in range(32)]


def small_signal(folder, header, netlist, vdd, code, lg):
    text = run_ngspice(folder, "small_signal", small_signal_deck(header, netlist, vdd, code, lg))
    figures = measure.parse_results(text, ["s11_max_db", "gain_db", "nf_db"])
    gain, s11 = parse_sweep(text)
    return figures, gain, s11, probe_values(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lg", default="8n", help="input coil, to detune the network")
    parser.add_argument("--powerup", action="store_true", help="ramp vdd and iref from zero")
    parser.add_argument("--reset-midway", action="store_true", help="reset once in mid-search")
    options = parser.parse_args()

    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    loop, drawn_loop = closed_loop(folder, header, netlist, vdd, options.lg,
                                   options.powerup, options.reset_midway)
    figures, gain, s11, drawn_small = small_signal(folder, header, netlist, vdd, loop["cal_code"], options.lg)
    if not np.allclose(drawn_loop, drawn_small, rtol=1e-6, atol=1e-9):
        raise measure.MeasureError(f"decks drew different devices: {drawn_loop} against {drawn_small}")

    figures.update(loop)
    figures.update(measure.code_sweep_figures(gain, s11, loop["cal_code"]))
    for code in range(32):
        figures[f"gain_code_{code}_db"] = gain[code]
        figures[f"s11_code_{code}_db"] = s11[code]
    figures["run_time_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
