* niscal decision: the comparator's answer in the whole circuit
* ==============================================================================
* decision.sp  Two probe pairs of the search, in both orders, tone on
* ==============================================================================
* A warm-up probe at code 0, then the pairs (0, 20) and (20, 0) with the probe
* timing of the search: sample high for the first two and a half clocks of the
* first probe of a pair, track high for three clocks of four, and the strobe
* at three and a half clocks of the second probe. At tt and nominal Lg code 20
* has about 0.8 dB more gain than code 0 (32-code sweep of the calibrate
* bench), so better must be high after the first pair and low after the
* second. A comparator that reads its inputs the wrong way round, or whose
* answer does not follow them, gives at least one error. The search's own
* order of probes is checked by the logic bench; this is the analog half.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

.param period = 31.25n

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0
Vtone emf  0    sin(0 20m 2.44e9)
Rs    emf  rfin 50

* Code 0, then code 20 (bits 2 and 4) from 8 to 16 clocks, then code 0
Vc0   lc0  0    0
Vc1   lc1  0    0
Vc2   lc2  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {16*period} {vdd} {16*period+50p} 0)
Vc3   lc3  0    0
Vc4   lc4  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {16*period} {vdd} {16*period+50p} 0)

* Detector on; track three clocks of four; sample in the warm-up probe and in
* the first probe of each pair; strobe in the second probe of each pair
Ven   len  0    {vdd}
Vtr   ltr  0    pulse(0 {vdd} 0 50p 50p {3*period-50p} {4*period})
Vsa   lsa  0    pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+50p} 0
+                   {4*period} 0 {4*period+50p} {vdd} {6.5*period} {vdd} {6.5*period+50p} 0
+                   {12*period} 0 {12*period+50p} {vdd} {14.5*period} {vdd} {14.5*period+50p} 0)
Vck   lck  0    pulse(0 {vdd} {11.5*period} 50p 50p {0.5*period-50p} {8*period})

* KLU as in the closed loop (calibrate_loop.sp)
.options method=trap reltol=1e-4 rshunt=1e12 klu
.control
save v(better) v(vdd)
tran 10p 625n 0 10p
* better is read at 11.9 and 19.9 clocks, as the comparator bench reads it
meas tran first find v(better) at=371.875n
meas tran second find v(better) at=621.875n
let half = v(vdd)[0] / 2
let errors = 0
if first lt half
  let errors = errors + 1
end
if second gt half
  let errors = errors + 1
end
echo decision_first_v = $&first
echo decision_second_v = $&second
echo decision_errors = $&errors
.endc
.end
