=====================================
NISCAL design review
=====================================

1 Scope
=======

The plan was reviewed against the specification before design work, by
reviewers who had no part in it, and again later by a second reading of the
plan and the specification. Both worked by hand; nothing was simulated for the
review itself. Each finding below names the failing case, the fix, the test or
run that covers it and its state in the present design. States name the run
that was made; a finding whose test is not built yet says so.

2 First review
==============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - With Lg at Q = 10 the gain peak presents about Rs + 2 R_Lg to the
       source, so the code of best gain is not the code of best match. Hand
       models gave a gain span of 0.2 to 1.1 dB and S11 of -8 to -10.5 dB at
       codes near the peak.
     - high
     - Lg kept at 8 nH. The gain peak lies where the gate susceptance cancels
       that of the source network, and the match needs more, so the logic
       steps toward more capacitance after the search: three codes, five from
       code 20 up (design notes, Sections 2.11 and 2.16).
     - calibrate prints peak_code, best_s11_code, plateau_s11_max_db and the
       S11 at the reset and predicted codes; the README plots gain and S11
       against code at three values of Lg.
     - S11 at the held code -13.4 to -17.4 dB at the four corners (extracted
       core). The worst S11 over the codes within 0.3 dB of the best gain is
       -9.1 to -9.2 dB, so the plan's -12 dB rule is not met; the step is
       what lands the loop in the window
   * - R2
     - Move-while-better with neighbour steps walked the whole range on a
       0.3 mV bias and could run past the transient.
     - high
     - A fixed-length search. The bisection of the plan was replaced by a
       ternary search (see S2), 12 probes and 56 clocks whatever the
       comparator says.
     - cocotb: comparator stuck at 1, stuck at 0, alternating and seeded
       random, done by clock 56 with the code in range.
     - passes
   * - R3
     - The varactor gate sat at M1's VGS, so only about 5 codes tuned and Q
       fell to about 4.
     - high
     - The varactor gate is AC coupled through C_c (about 12 times its
       largest capacitance) and held at vdd by R_v of about 12 kOhm; the DAC window
       spans the C-V transition at every corner.
     - varactor bench prints C and Q at every code; tuning_range row.
     - c_ratio 2.43 to 2.55 at the four corners (last CI run of 2026-12-22,
       schematic varactor)
   * - R4
     - A matched input with a 1 kOhm load gives 28 to 31 dB and clips at
       -30 dBm.
     - medium
     - R_L of 300 Ohm sets the gain near 16 dB.
     - calibrate prints gain_db and loop_gain_db; iip3 row.
     - 17.31 against 17.29 dB at ss_cold, 16.62 against 16.61 dB at tt; IIP3
       -7.06 dBm (last CI run of 2026-12-22, extracted core)
   * - R5
     - At ss_hot every source is hotter than the 290 K source and the varactor
       loss adds about 0.4 dB.
     - medium
     - NF target 2.6 dB at tt; varactor Q above 15 at 105 C.
     - nf row at every corner.
     - 2.81 dB at ss_hot, 2.37 dB at tt (last CI run of 2026-12-22, extracted
       core)
   * - R6
     - A small input pair gives 3.9 mV of offset, and kickback onto a floating
       C_prev against a driven C_hold biases the decision.
     - medium
     - Input pair of 64 um^2 a device; both comparator inputs float on equal
       caps at the strobe.
     - comparator_offset row (30 seeds); copy bench prints prev minus hold
       at the strobe after the copy.
     - offset sigma 1.22 mV, above the 0.7 mV of the input pair alone; copy
       error 0.021 mV at tt, 0.044 mV at ff_cold
   * - R7
     - After a reset in mid-search C_prev kept the earlier level and the
       search froze; the transient never started from power-up.
     - medium
     - The first probe of every decision is copied unconditionally and det_en
       is high from reset.
     - cocotb reset in mid-search; make powerup and make reset-midway.
     - cocotb passes; both runs on the extracted core end at code 18, the
       code of the plain run (design notes, Section 4.2)
   * - R8
     - A 4-code step kicks the LNA gate through the varactor and leaves about
       2 mV at the strobe.
     - medium
     - R_b of 5 kOhm settles the gate bias in about 30 ns, and R_v of 12 kOhm
       the varactor gate.
     - approach bench: hold at the strobe reached from 4 codes below and above.
     - 0.045 mV at tt against 0.1 mV (last CI run of 2026-12-22, extracted
       core), after R_v was lowered (design notes,
       Section 2.14)
   * - R9
     - At ss_cold a minimum-length switch barely conducts at the held level.
     - medium
     - Transmission-gate switches with long-channel nMOS.
     - copy bench at ss_cold.
     - 0.013 mV at ss_cold (CI run of 2026-12-22)
   * - R10
     - Only cal_loss is judged under mismatch.
     - medium
     - Rows s11_mismatch and cal_time_mismatch on the same 8 seeds.
     - signoff sim calibrate --samples 8.
     - every seed met s11, cal_loss and cal_time in the CI run of 2026-12-22
   * - R11
     - Twelve closed loops of 6 minutes take 13 minutes on 8 cores, and the
       solver tolerance exceeded the detector steps.
     - medium
     - Transient ends at done plus 100 ns; reltol of 1e-4.
     - calibrate prints run_time_s; .ci/run prints the total.
     - 662 to 691 s a run in the last CI run of 2026-12-22 against 360 s,
       listed as open
   * - R12
     - The plan's time budget disagreed with its own text.
     - low
     - Replaced by the fixed-length search of 56 clocks (1.75 us).
     - covered by the runs of R2.
     - closed

3 Second review
===============

The table below lists the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - S11, gain and NF are bound on the extracted core, but the plan
       extracts lna, varactor and peakdet apart, so the wiring at the gate and
       output nodes is in no extracted netlist. At the gate node 30 fF is 6% of
       the resonating capacitance.
     - high
     - Draw and extract lna, varactor and peakdet as one core cell, with S11,
       gain and NF rows at every corner at the calibrated code.
     - niscal_core's gain row on the extracted core at every corner; the
       whole-circuit rows with the core extracted.
     - niscal_core is drawn and passes signoff/niscal_core.toml, and every
       whole-circuit bench that lists it simulates its extracted netlist: S11,
       gain and NF rows met at the four corners and eight seeds (CI run of
       2026-12-22)
   * - S2
     - A comparison of k - m with k + m discards the half that holds the peak
       when the gain curve is skewed: on relative gains of -0.9, 0, -0.6,
       -0.66 and -0.7 dB at codes 0, 8, 16, 24 and 31 the bisection ends at 16,
       0.6 dB below the peak.
     - high
     - Ternary search of six decisions that discards only the part beyond the
       worse probe; the peak of any single-peaked curve stays in the interval.
     - cocotb on skewed curves (the search ends at code 8, the peak, before
       the post-search step); the model shows a worst distance of one code
       over all answer sequences.
     - fixed, passes
   * - S3
     - With the plan's flat gain curve a stuck comparator or a dead detector
       still lands within 0.5 dB, so no closed-loop row shows that the loop
       steps toward the detector maximum.
     - medium
     - Closed-loop rows with the input network detuned each way, so that the
       end codes differ by well over 0.5 dB with the peaks on opposite sides.
     - closed-loop rows at tt with Lg detuned each way.
     - built. At 1.15 Lg the gain spans 0.77 dB over the codes and a loop
       with exchanged comparator inputs misses cal_loss (D3). At 0.85 Lg the
       span is 0.14 dB, so a stuck comparator would still pass there

4 Review of the first whole circuit
===================================

The first whole circuit was read with its runs, and the plan changes that
followed were read again against the specification. The table below lists the
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1
     - A calibrate run takes 7 to 27 minutes, and extraction splits M1, M2
       and the varactor into about 100 non-quasi-static fingers, which would
       take the fourteen closed loops of CI past its time.
     - high
     - A plain cascode, fingers of 10 um for M1 and 6 um for the varactor
       (40 RF fingers in all), a record 62.5 ns shorter, KLU as the solver of
       the closed loop, and the planted comparator fault aimed at a 625 ns
       bench rather than a closed loop.
     - calibrate prints run_time_s; .ci/run prints its wall and CPU time;
       slices split as extraction splits them, beside the schematic's.
     - an extracted calibrate run took about 2.3 times a schematic one in
       slices side by side (design notes, Section 3.2), against 2, listed as
       open; the last CI run took 2105 s and 197 CPU-minutes, within the
       300 core-minute budget (design notes, Section 4.3)
   * - D2
     - The gain rises toward code 31 at every Lg and corner, so the loop lands
       near code 30 whatever the network is, worse than a fixed code.
     - high
     - Input network set again (200 um M1, a wider DAC window), and again on
       the extracted core (varactor of 20 fingers of 6 um, C_c 4.1 pF, C_dc
       8.4 pF, Ls 2.0 nH), then a step of three or five codes toward more
       capacitance after the search (design notes, Sections 2.11, 2.13 and
       2.16).
     - rows peak_interior at every corner and under 8 seeds; closed loops
       with Lg at 0.85 and 1.15 times nominal at tt (rows s11, cal_loss and
       peak_interior of each); make detuned at 0.8 and 1.2.
     - peak at codes 23, 23, 16 and 25 at the four corners and 22 to 24
       under the eight seeds; at 0.85 and 1.15 Lg S11 -10.76 and -14.50 dB after
       calibration (extracted core). At 1.15 Lg the peak lies at code 31,
       so peak_interior_lg115 is open after three attempts. No offset
       cancellation is built, and no detuned loop was run under mismatch
   * - D3
     - A comparator with exchanged inputs seeks the gain minimum and still
       meets S11 and loop gain at nominal Lg.
     - medium
     - A planted fault, hold and prev exchanged. It was aimed at the Lg 1.15
       loop; on the extracted core a closed loop takes about 40 minutes and a
       fault reruns its row after the main run, so it now aims at the
       decision bench (codes 0 and 20 compared in both orders in the whole
       circuit, 625 ns at tt).
     - [[fault]] on decision_errors.
     - the patched copy gives 2 wrong answers against 0 (signoff sim, tt,
       extracted core); on the schematic the patched Lg 1.15 loop ended
       0.77 dB below its best code (CI run of the first 2026-12-22 design)
   * - D4
     - calibrate.py writes its decks as Python strings, and the logic bench
       imports its runner from tests/.
     - medium
     - Plain ngspice decks (benches/calibrate_loop.sp and calibrate_ac.sp)
       filled in by the script; the runner and cocotb benches under
       benches/logic/.
     - tests/test_decks.py; the logic bench.
     - fixed
   * - D5
     - A comment in lna.sp said that Cgs puts the gain peak mid-range, which
       no run showed.
     - low
     - Comments follow the runs; this table cites only documents that exist.
     - reading.
     - fixed
   * - D6
     - Extraction adds gate-node capacitance that the schematic lacks, which
       can push the Lg 1.15 case out of its window.
     - high
     - The core is drawn, signoff/niscal.toml simulates its extracted
       netlist, and the network and the step are set again on it (design
       notes, Sections 2.13 and 2.16).
     - niscal_core signed off extracted (signoff/niscal_core.toml); every
       whole-circuit row on the extracted core.
     - fixed but for peak_interior_lg115 (D2)
   * - D7
     - At 64 to 70 MHz the approach error reaches the whole decision budget.
     - high
     - The clock stays at 32 MHz.
     - approach bench at tt; at 40 MHz, tried for run time, 0.127 mV against
       0.1 mV (design notes, Section 3.1).
     - no faster clock is used
   * - D8
     - A golden-section search holds one level through up to seven probes.
     - medium
     - The ternary search is kept.
     - copy bench.
     - kept

5 Review of the signed-off design
=================================

The design as it stood when every binding row was first met on the extracted
core was read again, with closed loops outside CI and the CI run's own
waveforms, and the plan changes that followed were reviewed once more. The
table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - E1
     - ss_cold under the eight mismatch seeds: three seeds held code 18 with
       S11 of -9.43, -9.06 and -9.61 dB, four held 15, and every seed ended 4
       to 8.8 dB worse than the reset code. The gain is within 0.008 dB from
       code 15 to 31 there.
     - high
     - Decisions that the offset and settling cannot move, a window that
       follows the varactor, and every corner judged by a validated model.
     - make mismatch-corners (eight seeds at ss_cold and at ff, 1.08 V, 105 C);
       model yield rows.
     - open. make mismatch-corners on the two-strobe design (2026-12-23):
       at ss_cold seven seeds held 18 (-9.13 to -9.44 dB) and one 15
       (-11.28 dB), because the gain is within 0.01 dB from code 15 to 31
       and every pair there is undecided; at ff, 1.08 V, 105 C every seed
       held -13.09 dB or better (design notes, Section 4.10). The window
       that follows the varactor is the remaining fix
   * - E2
     - tt under the eight seeds: four seeds held code 20 with S11 of -12.6 to
       -13.0 dB where the nominal search holds 18 (-15.5 dB) and the reset code
       gives -14.2 dB.
     - high
     - As E1.
     - s11_mismatch at -10 dB; a -12 dB row comes with the window.
     - open. With two strobes through 16 um cross-switch gates and the
       smaller detector switches, seven of CI's eight seeds held 18 and seed 3
       held 20 (S11 -12.66 dB), because the crossed strobe's own mismatch
       shift is not cancelled. A study deck places that shift at the swap,
       in the cross switch's channel charge (0.26 mV sigma at tt), which
       narrower gates would trade for a larger kick error (design notes,
       Section 2.22)
   * - E3
     - The detector fell from its idle level while the first probe was sampled
       (hold at 1024 mV from the operating point at ss_hot), so the first
       decision kept code 10 over code 21 and the loop held 15.
     - high
     - track and sample high from reset through the wait.
     - landing_error, printed by the calibrate bench.
     - fixed. landing_error (at most 1) is 0 at the four corners in CI's run
       of 2026-12-23; ss_hot holds 18
   * - E4
     - At the first-probe strobe hold and prev carried the same code yet
       differed by 0.13 to 0.35 mV, because sample opened half a clock before
       track.
     - medium
     - track and sample fall at one clock edge.
     - same_code_mv, printed by the calibrate bench; copy bench at the search's
       timing.
     - fixed. same_code_mv is 0.0001 mV or less at the four corners and
       0.015 mV or less under CI's seeds (rows same_code and
       same_code_mismatch, 0.1 mV), with the smaller track and sample
       switches of design notes, Section 2.22
   * - E5
     - The DAC's window is a fixed share of vdd, so at ss_cold codes 16 to 31
       barely tune and at ff, 1.08 V, 105 C the gain still rises at code 31.
     - high
     - Window centre from a varactor replica with matched body bias.
     - peak_interior at the crossings; C per code from the varactor bench.
     - open
   * - E6
     - The fixed step of three or five codes lands where S11 falls about 1.3 dB
       a code.
     - medium
     - Step sized in capacitance on the new window.
     - match centre at the held code; Touchstone files.
     - open
   * - E7
     - model_gain is met by construction at code 16, the yield draws offsets
       from six seeds, and the search is modelled with one comparison a
       decision.
     - medium
     - The model predicts each loop's held code from its own sweep and offset.
     - model rows on the held code and on S11.
     - open
   * - E8
     - Bench faults: ngspice errors on stderr went unread, a failed operating
       point in the sweep printed the previous code, stability.sp held track
       and sample low and skipped the held code, core.sp had Ls 2.4 nH, and
       reset was released on a clock edge so cal_time counted 55 clocks.
     - medium
     - Fix each.
     - tests/test_decks.py with a deck whose measure fails; the calibrate
       bench.
     - fixed for decks.py, calibrate_ac.sp, the reset release, stability.sp
       (track and sample high, and the codes 13, 15, 18 and 20 that CI's
       loops held, besides 0, 16 and 31; at tt every code's least mu is
       1.0714, at 20 GHz, `signoff sim` of 2026-12-23, with no transient
       fallback in its log) and core.sp (Ls 2.0 nH: 16.42 dB at tt and
       15.84 dB at ff_cold, `signoff sim` of 2026-12-23)
   * - E9
     - An undecided pair always resolved toward more capacitance walks the
       search down.
     - high
     - The side that an undecided pair keeps alternates with the decision.
     - cocotb dead-band cases; model tests.
     - built: an undecided pair keeps its first probe's side, which
       alternates with the probe order. Open in substance: that rule equals
       one strobe for a positive offset (design notes, Section 2.21), and a
       rule that keeps the middle of an undecided pair has not been tried
   * - E10
     - Swapping at a strobe's falling edge carries 0.6 of the difference
       across, so every pair reads undecided.
     - high
     - One more clock a decision, the swap inside the reset.
     - cal_time; decision bench with the cross switch.
     - fixed. The swap inside the reset, with break-before-make, gives
       decision_errors 0 and cal_time 1.923 us; with 16 um gates the offset
       sigma is 1.24 mV. The crossed strobe sees 0.44 to 0.52 of the
       difference; the model's share, 0.65 from hand analysis, is now the
       fitted 0.49
   * - E11
     - A replica on the varactor's gate bias cannot centre the window at ss,
       1.08 V, -40 C.
     - high
     - Replica with its bulk at vss and source on the centre node.
     - varactor and dac benches at every corner and crossing.
     - open
   * - E12
     - CI took 239 CPU-minutes; two more corners and a clock more a decision
       would need 305.
     - cost
     - CI within 200 CPU-minutes, a closed loop within 600 s eight at once.
     - .ci/run's times; run_time_s.
     - open. A closed loop took 1637 to 1744 s eight at once on this
       machine, and CI 5059 s and 490 CPU-minutes (design notes, Section 4.3)
   * - E13
     - The output tank's loaded Q of 1.33 leaves no band to tune.
     - blocks the second band
     - Output load redesigned first.
     - at that work.
     - open

6 Review of the offset-free decisions and the shorter calibration
=================================================================

The design with each pair strobed in both comparator orders was read again,
and the plan's changes that followed (the held code set by level below the
gain peak, a calibration of 1.5 us, and the closed loop held by its count of
time points) were reviewed by readers who had no part in them. The table
below lists the findings with their states in the present design. PU and NF
were found later, in runs of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1
     - swap fell at the edge where the crossed strobe ended, and the cross
       switch gave break before make only as swap rose.
     - medium
     - swap rises one clock after the straight strobe and falls half a clock
       after the crossed one, always while cmp_clk is low and half a clock
       from its edges; the cross switch keeps its inverter chain.
     - cocotb edge-timing test (test_edge_timing) of the logic bench;
       decision bench.
     - met. The logic bench's edge-timing test passes (swap at 1 and 2.5
       clocks after track falls, at least half a clock from every cmp_clk
       edge), and the decision bench reads no wrong answer (CI run of
       2026-12-24).
   * - F2
     - The datasheet's 9.2 nH figures had no table of their run in the design
       notes.
     - low
     - Every datasheet figure stands in the design notes' record of the run
       it names.
     - design notes, Section 4 records of the runs named.
     - met for the runs this datasheet names; the design notes record the CI
       run of 2026-12-24 in Section 4.11.
   * - F3
     - landing_error was gated at the nominal corners only.
     - high
     - landing_error_mismatch row under the eight seeds; the datasheet's
       worst column names the seed.
     - landing_error_mismatch (project row).
     - met. landing_error_mismatch is at most 1 over the eight tt seeds (CI
       run of 2026-12-24).
   * - F4
     - same_code_mv could not show start-up drift.
     - low
     - start_drift row on the copy bench (F11).
     - start_drift (project row).
     - open. start_drift reads 0.10 to 0.97 mV against 0.05 mV (copy bench,
       CI run of 2026-12-24; design notes, Section 2.27).
   * - F5
     - cal_time was measured from a release at mid-cycle.
     - low
     - The loop releases reset 1 ns after a rising edge, the worst case.
     - cal_time and cal_time_short rows.
     - met. cal_time is 1.438 us from a release 1 ns after an edge at every
       corner and seed.
   * - F6
     - stability.sp missed codes that recorded loops held.
     - low
     - The stability bench runs every one of the 32 codes.
     - stability (locked row).
     - met. The stability bench runs all 32 codes with az high, so that the
       comparator's offset stores are tied; least mu 1.066 to 1.077 at tt,
       ss_hot and ff_cold (CI run of 2026-12-24). With az low the run at
       ss_cold passed its 30-minute time-out in that CI run.
   * - F7
     - benches/decks.py passed an operating point that fell back to a
       transient one or whose stepping failed.
     - medium
     - decks.py fails on ngspice's own messages for failed gmin or source
       stepping and for a transient operating point.
     - tests/test_decks.py with tests/cases/op_fails.sp.
     - open. decks.py names ngspice's own fallback messages
       (operating_point_fallbacks, tested with tests/cases/op_fails.sp) and
       calibrate prints op_fallback, but a run is not failed on them, because
       tt seed 5's closed loop reaches its operating point only through the
       transient fallback (signoff/pending, op_fallback).
   * - F8
     - A 120,000-point row could not be met.
     - high
     - loop_points counts the whole record's transient time points with a row
       of 200,000.
     - loop_points and loop_points_mismatch (project rows).
     - open. 201,770 to 206,980 points against 200,000 (design notes, Section
       3.4).
   * - F9
     - CI on a 2-core machine would still need 100 to 200 minutes.
     - medium
     - CI is planned for 8 cores; its time on 2 cores stays a benchmark in
       signoff/pending.
     - .ci/run's printed times; pending row ci_two_cores.
     - open as a benchmark; .ci/run prints its times (README, Section 4).
   * - F10
     - Two 32-clock searches for a second band would miss 2 us.
     - high
     - One synchroniser and no wait between the bands' searches.
     - a cal_time row on the two-band sequence when it is built.
     - not built; the second band is open in signoff/pending.
   * - F11
     - A detector still drifting from its idle level entered the first
       decision whole.
     - medium
     - The copy bench starts with the loop's timing and both probes of its
       first decision on one code.
     - start_drift (project row).
     - open, as F4.
   * - F12
     - A seed held code 10 (0.572 dB loss) when a 5.5 mV pair read undecided.
     - high
     - Narrower dead band (auto-zeroed preamplifier); an undecided ternary
       pair keeps the middle third.
     - dead_band and dead_band_corners (project rows); cal_loss_mismatch.
     - met. The comparator's dead band is 0 to 0.85 mV over 30 seeds at tt
       (CI run of 2026-12-24), and cal_loss_mismatch at most 0.42 dB.
   * - G1
     - prev drifted through the landing's decisions by charge sharing at each
       swap.
     - high
     - prev samples the attenuated peak afresh before each landing probe; the
       preamplifier keeps the latch off hold and prev.
     - reference_spread and landing_error rows.
     - open. prev at the four landing strobes spreads by 0.12 to 0.35 mV at
       the corners against 0.1 mV (CI run of 2026-12-24; design notes,
       Section 2.27).
   * - G2
     - The dead band (3.8 mV at one sigma) was wider than the landing's 2.85
       mV threshold.
     - high
     - Auto-zeroed preamplifier; undecided landing pairs alternate sides; S11
       row at -12 dB.
     - s11_held, s11_held_mismatch, dead_band rows; make mismatch-corners.
     - met on the dead band and the -12 dB rows: S11 at the held code -16.60
       to -17.65 dB at every corner and tt seed (CI run of 2026-12-24). make
       mismatch-corners has not been run on this design.
   * - G3
     - With no wait, hold at ss_hot still fell at the first freeze.
     - medium
     - Three clocks of tracking from the release (two before it in the bench)
       before the first freeze.
     - start_drift (project row).
     - open, as F4.
   * - G4
     - The detector's tracking (time constant about 22 ns) left steps short
       in a 47 ns window.
     - medium
     - Two clocks (62.5 ns) for every probe; the approach row at every
       corner.
     - approach_error at every corner; atten_settle rows.
     - open. approach_error reads 0.079 to 0.192 mV against 0.1 mV over the
       four corners (CI run of 2026-12-24 and its ss_cold repeat); the
       attenuator's step settles within 0.05 mV in under 62.5 ns at tt.
   * - G5
     - 170,000 points allow only a 1.5 us record.
     - medium
     - Row of 200,000 points for the single band.
     - loop_points (project row).
     - open, as F8.
   * - PU
     - Released 53.5 ns after a 10 ns supply ramp, the loop held code 17, not
       18, at ff_cold.
     - low
     - rst_n low for 1.1 us after power-up (datasheet).
     - powerup rows; make powerup.
     - met at the four corners (2026-12-24).
   * - NF
     - Noise figures read 0.2 dB high: the source resistor sat at 317 K.
     - low
     - Noiseless Rs, 4kT0R in the expression.
     - tests/test_noise_figure.py.
     - met.

7 Runs
======

The states of Section 6 come from the CI run of 2026-12-24, and those of the
earlier sections from the CI run of 2026-12-23 (every bench of
signoff/niscal.toml and signoff/niscal_core.toml), on the design of their
time, and from the runs recorded in the design notes. The whole-circuit figures are on the extracted core,
except where a row or note names the schematic (the block benches of the
comparator, DAC, copy and varactor, and the records of the first design).
