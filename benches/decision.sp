* niscal decision: the comparator's answer in the whole circuit
* ==============================================================================
* decision.sp  Two probe pairs of the search, in both orders, tone on
* ==============================================================================
* The pairs (0, 20) and (20, 0) with the probe timing of the search, after four
* clocks at code 0 with track and sample high, as in the search's wait. Track
* and sample fall together two and a half clocks into the first probe of a
* pair, and track alone in the second. The second probe is strobed at three
* clocks with the inputs straight, swap rises at four and the second strobe
* comes at four and a half with the inputs crossed. At tt and nominal Lg code
* 20 has about 0.8 dB more gain than code 0 (32-code sweep of the calibrate
* bench), so better must read high then low in the first pair and low then
* high in the second. A comparator that reads its inputs the wrong way round,
* whose answer does not follow them, or whose cross switch does not cross
* gives at least one error. The search's own order of probes is checked by
* the logic bench; this is the analog half.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

.param period = 31.25n

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0
Vtone emf  0    sin(0 20m 2.44e9)
Rs    emf  rfin 50

* Code 0, then code 20 (bits 2 and 4) from 8 to 17 clocks, then code 0
Vc0   lc0  0    0
Vc1   lc1  0    0
Vc2   lc2  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {17*period} {vdd} {17*period+50p} 0)
Vc3   lc3  0    0
Vc4   lc4  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {17*period} {vdd} {17*period+50p} 0)

* Probes start at 4, 8, 13 and 17 clocks
Ven   len  0    {vdd}
Vtr   ltr  0    pwl(0 {vdd} {6.5*period} {vdd} {6.5*period+50p} 0
+                   {8*period} 0 {8*period+50p} {vdd} {10.5*period} {vdd} {10.5*period+50p} 0
+                   {13*period} 0 {13*period+50p} {vdd} {15.5*period} {vdd} {15.5*period+50p} 0
+                   {17*period} 0 {17*period+50p} {vdd} {19.5*period} {vdd} {19.5*period+50p} 0)
Vsa   lsa  0    pwl(0 {vdd} {6.5*period} {vdd} {6.5*period+50p} 0
+                   {13*period} 0 {13*period+50p} {vdd} {15.5*period} {vdd} {15.5*period+50p} 0)
Vck   lck  0    pwl(0 0 {7*period} 0 {7*period+50p} {vdd} {7.5*period} {vdd} {7.5*period+50p} 0
+                   {11*period} 0 {11*period+50p} {vdd} {11.5*period} {vdd} {11.5*period+50p} 0
+                   {12.5*period} 0 {12.5*period+50p} {vdd} {13*period} {vdd} {13*period+50p} 0
+                   {16*period} 0 {16*period+50p} {vdd} {16.5*period} {vdd} {16.5*period+50p} 0
+                   {20*period} 0 {20*period+50p} {vdd} {20.5*period} {vdd} {20.5*period+50p} 0
+                   {21.5*period} 0 {21.5*period+50p} {vdd} {22*period} {vdd} {22*period+50p} 0)
Vsw   lsw  0    pwl(0 0 {12*period} 0 {12*period+50p} {vdd} {13*period} {vdd} {13*period+50p} 0
+                   {21*period} 0 {21*period+50p} {vdd} {22*period} {vdd} {22*period+50p} 0)

* KLU as in the closed loop (calibrate_loop.sp)
.options method=trap reltol=1e-4 rshunt=1e12 klu
.control
save v(better) v(vdd)
tran 10p 700n 0 10p
* better is read a tenth of a clock before the edge at which the logic reads it
meas tran first_straight find v(better) at=371.875n
meas tran first_crossed find v(better) at=403.125n
meas tran second_straight find v(better) at=653.125n
meas tran second_crossed find v(better) at=684.375n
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
