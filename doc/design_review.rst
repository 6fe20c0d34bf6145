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
       that of the source network, and the match needs about 1 mS more, so the
       logic adds a fixed code offset toward higher capacitance after the
       search (Section 4 of the datasheet).
     - calibrate prints peak_code, best_s11_code and plateau_s11_max_db; the
       README plots gain and S11 against code at tt.
     - S11 at the landing code -13.2 to -15.7 dB at the four corners; the
       gain peak sits at the upper end of the codes, so no offset is used yet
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
     - The varactor gate is AC coupled through C_c (12 times its largest
       capacitance) and held at vdd by R_v of about 100 kOhm; the DAC window
       centres the C-V transition at tt.
     - varactor bench prints C and Q at every code; tuning_range row.
     - c_ratio 2.64 and Q 21.4 at code 16 at tt
   * - R4
     - A matched input with a 1 kOhm load gives 28 to 31 dB and clips at
       -30 dBm.
     - medium
     - R_L of 300 Ohm sets the gain near 18 dB.
     - calibrate prints gain_db and loop_gain_db; iip3 row.
     - 18.46 against 18.44 dB at tt; IIP3 -3.4 dBm
   * - R5
     - At ss_hot every source is hotter than the 290 K source and the varactor
       loss adds about 0.4 dB.
     - medium
     - NF target 2.6 dB at tt; varactor Q above 15 at 105 C.
     - nf row at every corner.
     - 2.63 dB at ss_hot, 2.13 dB at tt
   * - R6
     - A small input pair gives 3.9 mV of offset, and kickback onto a floating
       C_prev against a driven C_hold biases the decision.
     - medium
     - Input pair of 64 um^2 a device; both comparator inputs float on equal
       caps at the strobe.
     - comparator_offset row (30 seeds); copy bench prints prev minus hold
       at the strobe after the copy.
     - offset sigma 1.22 mV, above the 0.7 mV of the input pair alone; copy
       error 0.021 mV at tt
   * - R7
     - After a reset in mid-search C_prev kept the earlier level and the
       search froze; the transient never started from power-up.
     - medium
     - The first probe of every decision is copied unconditionally and det_en
       is high from reset.
     - cocotb reset in mid-search; make powerup and make reset-midway.
     - passes; both runs end at the code of the plain run
   * - R8
     - A 4-code step kicks the LNA gate through the varactor and leaves about
       2 mV at the strobe.
     - medium
     - R_b of 20 kOhm settles the gate in about 10 ns.
     - approach bench: hold at the strobe reached from 4 codes below and above.
     - 0.084 mV at tt against 0.1 mV
   * - R9
     - At ss_cold a minimum-length switch barely conducts at the held level.
     - medium
     - Transmission-gate switches with long-channel nMOS.
     - copy bench at ss_cold.
     - 0.013 mV at ss_cold
   * - R10
     - Only cal_loss is judged under mismatch.
     - medium
     - Rows s11_mismatch and cal_time_mismatch on the same 8 seeds.
     - signoff sim calibrate --samples 8.
     - rows in place, judged by signoff run
   * - R11
     - Twelve closed loops of 6 minutes take 13 minutes on 8 cores, and the
       solver tolerance exceeded the detector steps.
     - medium
     - Transient ends at done plus 100 ns; reltol of 1e-4.
     - calibrate prints run_time_s; .ci/run prints the total.
     - 21 to 27 minutes a run against 6, listed as open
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
     - rows on the extracted core cell.
     - not built yet, listed in signoff/pending
   * - S2
     - A comparison of k - m with k + m discards the half that holds the peak
       when the gain curve is skewed: on relative gains of -0.9, 0, -0.6,
       -0.66 and -0.7 dB at codes 0, 8, 16, 24 and 31 the bisection ends at 16,
       0.6 dB below the peak.
     - high
     - Ternary search of six decisions that discards only the part beyond the
       worse probe; the peak of any single-peaked curve stays in the interval.
     - cocotb on skewed curves (this one ends at code 8, the peak); the model
       shows a worst distance of one code over all answer sequences.
     - fixed, passes
   * - S3
     - With the plan's flat gain curve a stuck comparator or a dead detector
       still lands within 0.5 dB, so no closed-loop row shows that the loop
       steps toward the detector maximum.
     - medium
     - Closed-loop rows with the input network detuned each way, so that the
       end codes differ by well over 0.5 dB with the peaks on opposite sides.
     - closed-loop rows at tt with Lg detuned each way.
     - not built yet, listed in signoff/pending; the bench already takes
       --lg

4 Runs
======

The states above come from the runs recorded in the design notes (calibrate
at each corner, power-up and reset in mid-search) and from single-bench runs
at tt: varactor, copy, comparator with 30 seeds, approach and iip3. All are on
the schematic.
