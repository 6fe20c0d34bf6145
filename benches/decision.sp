* niscal decision: the comparator's answer in the whole circuit
* ==============================================================================
* decision.sp  Two probe pairs of the search, in both orders, tone on
* ==============================================================================
* The pairs (0, 20) and (20, 0) with the probe timing of the search. sample
* is high from the start at code 0 and falls at 5 clocks with the step to
* code 20, when track rises; track falls at 7 with the straight strobe, swap
* rises at 8, the crossed strobe comes at 8.5 and swap falls at 9.5. az falls
* half a clock ahead of sample and rises with it. The second pair samples
* code 20 from 9 to 11, where the code returns to 0, and tracks until 13. At tt and nominal Lg code 20 has about 0.8 dB more gain than code
* 0 (32-code sweep of the calibrate bench), so better must read high then low
* in the first pair and low then high in the second. A comparator that reads
* its inputs the wrong way round, whose answer does not follow them, or whose
* cross switch does not cross gives at least one error. The search's own
* order of probes is checked by the logic bench; this is the analog half.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

.param period = 31.25n

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0
Vtone emf  0    sin(0 20m 2.44e9)
Rs    emf  rfin 50

* Code 0, then code 20 (bits 2 and 4) from 5 to 11 clocks, then code 0
Vc0   lc0  0    0
Vc1   lc1  0    0
Vc2   lc2  0    pwl(0 0 {5*period} 0 {5*period+50p} {vdd} {11*period} {vdd} {11*period+50p} 0)
Vc3   lc3  0    0
Vc4   lc4  0    pwl(0 0 {5*period} 0 {5*period+50p} {vdd} {11*period} {vdd} {11*period+50p} 0)

Ven   len  0    {vdd}
Vtr   ltr  0    pwl(0 0 {5*period} 0 {5*period+50p} {vdd} {7*period} {vdd} {7*period+50p} 0
+                   {11*period} 0 {11*period+50p} {vdd} {13*period} {vdd} {13*period+50p} 0)
Vsa   lsa  0    pwl(0 {vdd} {5*period} {vdd} {5*period+50p} 0
+                   {9*period} 0 {9*period+50p} {vdd} {11*period} {vdd} {11*period+50p} 0)
Vck   lck  0    pwl(0 0 {7*period} 0 {7*period+50p} {vdd} {7.5*period} {vdd} {7.5*period+50p} 0
+                   {8.5*period} 0 {8.5*period+50p} {vdd} {9*period} {vdd} {9*period+50p} 0
+                   {13*period} 0 {13*period+50p} {vdd} {13.5*period} {vdd} {13.5*period+50p} 0
+                   {14.5*period} 0 {14.5*period+50p} {vdd} {15*period} {vdd} {15*period+50p} 0)
Vsw   lsw  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {9.5*period} {vdd} {9.5*period+50p} 0
+                   {14*period} 0 {14*period+50p} {vdd} {15.5*period} {vdd} {15.5*period+50p} 0)
Vat   latt  0    0
Vaz   laz  0    pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+50p} 0
+                   {9*period} 0 {9*period+50p} {vdd} {10.5*period} {vdd} {10.5*period+50p} 0)

* KLU as in the closed loop (calibrate_loop.sp)
.options method=trap reltol=1e-4 rshunt=1e12 klu
.control
save v(better) v(vdd)
tran 10p 520n 0 10p
* better is read a tenth of a clock before the edge at which the logic reads it
meas tran first_straight find v(better) at=246.875n
meas tran first_crossed find v(better) at=278.125n
meas tran second_straight find v(better) at=434.375n
meas tran second_crossed find v(better) at=465.625n
let half = v(vdd)[0] / 2
let errors = 0
if first_straight lt half
  let errors = errors + 1
end
if first_crossed gt half
  let errors = errors + 1
end
if second_straight gt half
  let errors = errors + 1
end
if second_crossed lt half
  let errors = errors + 1
end
echo decision_first_straight_v = $&first_straight
echo decision_first_crossed_v = $&first_crossed
echo decision_second_straight_v = $&second_straight
echo decision_second_crossed_v = $&second_crossed
echo decision_errors = $&errors
.endc
.end
