# NISCAL

NISCAL is a self-calibrating 2.4 GHz low-noise amplifier for the Bluetooth LE
receiver of a wearable health patch, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). An inductively degenerated nMOS cascode drives the
on-chip mixer (2 kOhm in parallel with 200 fF). At power-up a -30 dBm tone at
2.44 GHz is applied, a source-follower peak detector turns the output amplitude
into a DC level, a comparator (an auto-zeroed preamplifier and a StrongARM
latch) compares it with the level sampled at the previous probe, and a search
state machine sets a gate-node varactor through a 5-bit rppd string DAC. A
ternary search of four decisions finds the level of the gain peak. The logic
then holds the first code below the peak, toward more varactor capacitance,
whose level lies 0.30 dB under the peak's, because the best input match lies
there: a binary search of four decisions compares each candidate with the
peak's level taken with a switched attenuator across the output load. Each
pair of probes is strobed twice, with the comparator's inputs straight and
then crossed, and a pair whose two answers agree is undecided. The whole
calibration takes 46 clocks of 32 MHz (1.44 us from a release of reset just
after a clock edge) whatever the comparator answers, and the code is held when
done rises. At power-up rst_n must stay low for at least 1.1 us after vdd and
iref reach their values, while the LNA's gate bias settles. range_end rises with done when the peak search ends on code 3 or
below or on 28 or above, or when no landing candidate reads below the
reference. A gain top that is flat up to an end of the range also sets it with
a good match (ff_cold at nominal Lg), so the flag alone does not mean that the
match was missed.

```
          Lg 8 nH (Q=10)          gate
 rfin ──────LLLL──────┤C_dc├───────┬────────────────┐
                                    │                M1 ── src ── Ls 2.0 nH ── vss
                                 C_c│                │
                             varactor gate           M2 (gate on vdd)
                     vtune ─────┘   (R_v to vdd)     │
                       │                             out ──┬── Ld 11 nH ∥ R_L ∥ attenuator ── vdd
      code[4:0] ──► dac                              │     └── mixer 2k ∥ 200f
                                                peakdet ── hold ─┬─ comparator ── better ──► search
      iref ──► bias ──► vbias (R_b to gate)                prev ──┘       ▲           (SystemVerilog)
                   └──► det_bias          track, sample, det_en ◄─────────┴── cmp_clk, swap, az, atten, code, done, range_end
```

lna, varactor and peakdet are drawn as one cell, niscal_core, shown below
(doc/niscal_core_layout.png, written by layout/niscal_core.py through
`make layout`). M1 is the array of ten two-finger cells at the bottom, the
varactor the column of cells at the right of C_c, and the detector's track
and sample paths are mirrored at the top.

![Layout of niscal_core](doc/niscal_core_layout.png)

## 1 Results

The table below gives the main figures of the CI run of 2026-12-24 on
commit d4cab51 (`signoff run signoff/niscal.toml`), which ended SIGNOFF OPEN,
as Section 4 says. Every whole-circuit figure comes from the extracted
niscal_core with the bias, DAC, comparator, attenuator and kit buffers on
their schematics; the closed loop is a transient of the whole circuit with
the search logic in cosimulation. Limits are the specification's, or the
project's own where marked. doc/datasheet.rst has every figure, the
calibration sequence and the design choices.

| figure | tt | worst corner or seed | limit |
|---|---|---|---|
| S11, 2.40 to 2.48 GHz, at the held code | -17.4 dB | -16.6 dB (seed 8 at tt) | -10 dB max (-12 dB own) |
| gain, source EMF to mixer load, 2.44 GHz | 16.4 dB | 16.0 dB (ff_cold) | 13 dB min |
| closed-loop gain after calibration | 16.4 dB | 16.0 dB (ff_cold) | 13 dB min |
| noise figure at 2.44 GHz | 2.18 dB | 2.64 dB (ss_hot) | 4.0 dB max |
| calibration loss against the best of 32 codes | 0.37 dB | 0.42 dB (seed 4 at tt) | 0.5 dB max |
| calibration time, release just after an edge to done | 1.44 us | 1.44 us | 2 us max (1.5 us own) |
| held code less the landing rule's on the loop's sweep | 0 | 2 (ss_hot) | 1 max (own) |
| closed-loop time points | 203,227 | 206,930 (ss_cold) | 200,000 max (own) |
| comparator dead band, 30 seeds | 0.85 mV | | 2.8 mV max (own) |
| supply power after calibration, iref included | 4.90 mW | | 8 mW max |
| gain peak code | 23 | 16 (ss_cold) to 25 (ff_cold) | 2 to 29 (own) |

The eight mismatch seeds of this table ran at tt only. `make
mismatch-corners` runs them at ss_cold and at ff, 1.08 V, 105 C outside CI,
and has not been run on this design; its last run (2026-12-23) was of the
design with a fixed step after the search (doc/design_notes.rst, Section
4.10).

Calibration is judged by what it does to the match. The table below gives
S11 at the reset code (10) and at the code held after calibration, at tt with
Lg at 0.85 and 1 times its nominal 8 nH (calibrate benches, extracted core,
CI run of 2026-12-24). At 0.85 Lg the landing reaches the low end of the
range with the level still above the reference, so range_end rises.

| Lg | 6.8 nH | 8.0 nH |
|---|---|---|
| gain peak at code | 19 | 23 |
| held code | 2 | 15 |
| S11 at the reset code | -11.46 dB | -14.33 dB |
| S11 at the held code | -11.70 dB | -17.42 dB |

The plot below shows 32-code sweeps of the design before the landing by
level (CI run of 2026-12-23): gain less its peak, and worst S11 over the
band, against code, with the code then held starred (doc/gain_s11_code.png,
written by doc/plots.py through `make plots`). It has not been redrawn from
the present design's run.

![Gain and S11 against code at three values of Lg, tt](doc/gain_s11_code.png)

## 2 Blocks

Each analog block is one hand-written SPICE subcircuit in circuits/, sized from
gm/ID with the reason for each size beside the device. The table below lists
them with their ports in order.

| cell | ports | content |
|---|---|---|
| niscal_core | in gate src out vbias vtune en track sample hold prev det_bias vdd vss | lna, varactor and peakdet, the drawn cell |
| lna | in gate src out vbias vdd vss | C_dc of 8.4 pF, R_b, M1 (20 fingers of 10 um, RF model), plain cascode M2, R_L of 300 Ohm, decoupling |
| bias | iref vbias det_bias vdd vss | diode-connected 5 um finger fed by iref (88 uA, M1 at 40 times), detector reference mirror |
| varactor | gate vtune vdd vss | C_c of 4.1 pF, R_v to vdd, nMOS varactor of 20 fingers of 6 um at 0.24 um, 3.6 pF bypass on vtune |
| dac | c0 c1 c2 c3 c4 vtune vdd vss | rppd string of binary-weighted segments shorted by nMOS and pMOS switches, 0.394 to 0.831 of vdd |
| peakdet | in en track sample hold prev det_bias vdd vss | source follower, gated active load, track and sample switches onto equal caps |
| comparator | inp inn clk swap az outp vdd vss | input cross switch, two-stage preamplifier auto-zeroed while az is high, StrongARM latch on a delayed clock, NAND SR latch |
| attenuator | out atten vdd vss | 5.6 kOhm rppd and 0.5 pF blocking cap switched across R_L by a pMOS, 0.30 dB at the output |

circuits/niscal.sp joins them with the lumped coils (circuits/inductor_q10.sp)
and the kit buffers (sg13g2_buf_2) through which each logic output reaches its
analog pin. The search and the landing are rtl/niscal_search.sv;
rtl/niscal_cosim.sv wraps it for ngspice's d_cosim
with Icarus, and model/search.py is the same search in Python, used as the
reference of the cocotb bench (benches/logic/). flow/flow.py takes the search
through the kit's stock OpenROAD flow. model/niscal_model.py is the model of
errors and noise, fitted from block runs by the model bench
(benches/model_bench.py).

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). There are two configurations. `signoff run
signoff/niscal.toml` runs every bench of the whole circuit at the corners of
the specification and holds each figure to its limit. `signoff run
signoff/niscal_core.toml` checks the drawn core (DRC, LVS, capacitance
extraction) and its gain row on the extracted netlist. The last line of each
is the verdict, and only SIGNOFF PASS is signed off. Rows not met yet, and the
parts not built yet, are listed with their reasons in signoff/pending, which
the run prints. The limits and corners are the locked files
signoff/niscal.limits.toml and signoff/niscal_core.limits.toml, which the
project never edits.

## 4 Set-up

On a fresh machine of this kind, from the project's root:

    make sim-typ     # layout, the small-signal figures at the reset code (under a minute),
                     # then the closed loop, small-signal runs and 32-code sweep at tt
    make test        # layout, pytest, then signoff run on each configuration

Both create the Python environment (.venv, from requirements.txt) on first
use and draw the core (build/layout/niscal_core.gds), whose extracted netlist
the whole-circuit benches simulate. ngspice 45, Icarus Verilog 13, Magic,
netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, signoff
and the IHP SG13G2 kit under PDK_ROOT must be on the machine, and PYTHON_EXE
must name a Python with the klayout module.

The targets below run records that CI does not hold, each recorded in
doc/design_notes.rst.

| target | what it runs |
|---|---|
| `make sim-corners` | the calibrate bench at the four corners |
| `make detuned` | the closed loop with Lg at 0.8 and 1.2 times nominal |
| `make mismatch-corners` | the calibrate bench under the eight seeds at ss_cold and at ff, 1.08 V, 105 C (about 110 minutes on 8 cores) |
| `make crossings` | each block's shortest bench at the crossing corners |
| `make powerup` | the closed loop after a 10 ns supply ramp and the datasheet's 1.1 us wait (released after 1.05 us), at the four corners |
| `make powerup-early`, `make reset-midway` | the closed loop released two clocks after that ramp (ff_cold), and with a reset in mid-search (tt) |
| `make yield` | the model's calibration over 2000 offset draws and a coil spread |
| `make touchstone` | S-parameter files of the calibrated LNA at each corner (doc/touchstone) |
| `make flow` | the search logic through the stock OpenROAD flow |
| `make plots` | the datasheet's plots from the runs above and those of `make test` |

On this machine (8 cores, Intel Xeon at 2.0 GHz) the CI run of 2026-12-24 on commit d4cab51
(.ci/run on a clean clone with an empty HOME) exited 0 after 6602 s of wall
time and 769 minutes of CPU time, which .ci/run prints at its end. pytest
passed 299 cases, `signoff run signoff/niscal.toml` ended SIGNOFF OPEN (40
of 51 spec items passed, every miss listed in signoff/pending, the three
planted faults caught) and `signoff run signoff/niscal_core.toml` SIGNOFF
PASS. Its fourteen closed loops took 1766 to 1882 s each (the slowest
ss_cold, 206,930 transient time points), eight at a time, about twice as long
as in the run before (856 to 959 s), and 202,126 to 206,930 time points
(loop_points). That run used 92% of CI's 120
minutes. CI misses the 30-minute aim and the 200 CPU-minute budget, and its
time on a 2-core machine is not measured, as signoff/pending says. These are
benchmarks, not tests.

## 5 Documents

doc/datasheet.rst is the datasheet: pins, operating conditions, results with
their runs, the calibration and the reason for each design choice.
doc/design_review.rst holds the reviews of the plan, with the test or run of
each finding. doc/design_notes.rst holds each design failure with its cause
and fix, each attempt at a figure still missed, and the recorded runs.
