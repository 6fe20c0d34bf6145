# NISCAL

NISCAL is a self-calibrating 2.4 GHz low-noise amplifier for the Bluetooth LE
receiver of a wearable health patch, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). An inductively degenerated nMOS cascode drives the
on-chip mixer (2 kOhm in parallel with 200 fF). At power-up a -30 dBm tone at
2.44 GHz is applied, a source-follower peak detector turns the output amplitude
into a DC level, a StrongARM comparator compares it with the level sampled at
the previous probe, and a search state machine sets a gate-node varactor
through a 5-bit rppd string DAC. The search takes 56 clocks of 32 MHz
(1.75 us) whatever the comparator answers and holds its code when done rises.

```
          Lg 8 nH (Q=10)          gate
 rfin ──────LLLL──────┤C_dc├───────┬────────────────┐
                                    │                M1 ── src ── Ls 0.9 nH ── vss
                                 C_c│                │
                             varactor gate           M2 (gate on vdd)
                     vtune ─────┘   (R_v to vdd)     │
                       │                             out ──┬── Ld 11 nH ∥ R_L ── vdd
      code[4:0] ──► dac                              │     └── mixer 2k ∥ 200f
                                                peakdet ── hold ─┬─ comparator ── better ──► search
      iref ──► bias ──► vbias (R_b to gate)                prev ──┘       ▲           (SystemVerilog)
                   └──► det_bias          track, sample, det_en ◄─────────┴── cmp_clk, code, done
```

## 1 Results at tt

RESULTS_TABLE

## 2 Blocks

Each analog block is one hand-written SPICE subcircuit in circuits/, sized from
gm/ID with the reason for each size beside the device. The table below lists
them with their ports in order.

| cell | ports | content |
|---|---|---|
| lna | in gate src out vbias vdd vss | C_dc, R_b, M1 (40 fingers of 5 um), cascode M2, R_L of 300 Ohm, decoupling |
| bias | iref vbias det_bias vdd vss | diode-connected M1 finger fed by iref (88 uA), detector reference mirror |
| varactor | gate vtune vdd vss | C_c, R_v to vdd, nMOS varactor in two-finger RF cells, bypass on vtune |
| dac | c0 c1 c2 c3 c4 vtune vdd vss | rppd string of binary-weighted segments shorted by nMOS and pMOS switches |
| peakdet | in en track sample hold prev det_bias vdd vss | source follower, gated active load, track and sample switches onto equal caps |
| comparator | inp inn clk outp vdd vss | StrongARM latch and NAND SR latch |

circuits/niscal.sp joins them with the lumped coils (circuits/inductor_q10.sp)
and the kit buffers (sg13g2_buf_2) through which each logic output reaches its
analog pin. The search is rtl/niscal_search.sv; rtl/niscal_cosim.sv wraps it
for ngspice's d_cosim with Icarus, and model/search.py is the same search in
Python, used as the reference of the cocotb bench.

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). `signoff run signoff/niscal.toml` runs every bench at the
corners of the specification and holds each figure to its limit. Its last line
is the verdict, and only SIGNOFF PASS is signed off. Rows not met yet, and the
parts not built yet, are listed with their reasons in signoff/pending, which
the run prints. The limits and corners are the locked file
signoff/niscal.limits.toml, which the project never edits.

## 4 Set-up

On a fresh machine of this kind, from the project's root:

    make sim-typ     # closed loop, small-signal runs and 32-code sweep at tt
    make test        # pytest, then the whole sign-off

Both create the Python environment (.venv, from requirements.txt) on first
use. ngspice 45, Icarus Verilog 13, signoff and the IHP SG13G2 kit under
PDK_ROOT must be on the machine. `make sim-corners`, `make powerup` and
`make reset-midway` run longer records that are kept in doc/design_notes.rst.

## 5 Documents

doc/design_review.rst holds the review of the plan, with the test or run of
each finding. doc/design_notes.rst holds each design failure with its cause and
fix, and each attempt at a figure still missed.
