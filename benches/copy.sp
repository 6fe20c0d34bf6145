* ==============================================================================
* copy.sp  Peak detector copy error and detector figures
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, reference and tone
* ------------------------------------------------------------------------------

* At ss_hot the transient stalls on the track edge at 3 periods with the
* default charge tolerance; a tighter one steps through it.
.option chgtol=1e-16

.param period = 31.25n
.param edge   = 100p
.param amp    = 0.15

Vsup     vdd      0        {vdd}
Vdet     vdd      vdd_det  0
Iref     vdd      det_bias 10u
XMREF    det_bias det_bias 0 0 sg13_lv_nmos w=1u l=1u

* The envelope is a source of its own so that the gain run can step it.
Venv     envelope 0        pwl(0 {amp} 1 {amp})
Btone    lna      0        V = {vdd-0.09} + v(envelope)*sin(2*pi*2.44e9*time)
Rlna     lna      in       100

* ------------------------------------------------------------------------------
* Probe timing of the search at a steady tone
* ------------------------------------------------------------------------------
* As in the closed loop, whose reset is released just after 2 periods:
* sample is high from the start and falls at 5 periods, and track, high only
* while sample is low, rises there and falls at 7 with the straight strobe;
* swap rises at 8, the crossed strobe comes at 8.5 and swap falls at 9.5. The
* second decision samples from 9 to 11 and tracks until 13. The third is
* pipelined as a landing decision: sample from 15 to 16, track until 18. az
* falls half a clock ahead of sample and rises with it.

Vtrack   track_l  0 pwl(0 0 {5*period} 0 {5*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0
+                       {11*period} 0 {11*period+edge} {vdd} {13*period} {vdd} {13*period+edge} 0
+                       {16*period} 0 {16*period+edge} {vdd} {18*period} {vdd} {18*period+edge} 0)
Vsample  sample_l 0 pwl(0 {vdd} {5*period} {vdd} {5*period+edge} 0
+                       {9*period} 0 {9*period+edge} {vdd} {11*period} {vdd} {11*period+edge} 0
+                       {15*period} 0 {15*period+edge} {vdd} {16*period} {vdd} {16*period+edge} 0)
Vclk     clk_l    0 pwl(0 0 {7*period} 0 {7*period+edge} {vdd} {7.5*period} {vdd} {7.5*period+edge} 0
+                       {8.5*period} 0 {8.5*period+edge} {vdd} {9*period} {vdd} {9*period+edge} 0
+                       {13*period} 0 {13*period+edge} {vdd} {13.5*period} {vdd} {13.5*period+edge} 0
+                       {14.5*period} 0 {14.5*period+edge} {vdd} {15*period} {vdd} {15*period+edge} 0
+                       {18*period} 0 {18*period+edge} {vdd} {18.5*period} {vdd} {18.5*period+edge} 0
+                       {19.5*period} 0 {19.5*period+edge} {vdd} {20*period} {vdd} {20*period+edge} 0)
Vaz      az_l     0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+                       {9*period} 0 {9*period+edge} {vdd} {10.5*period} {vdd} {10.5*period+edge} 0
+                       {15*period} 0 {15*period+edge} {vdd} {15.5*period} {vdd} {15.5*period+edge} 0)
Vswap    swap_l   0 pwl(0 0 {8*period} 0 {8*period+edge} {vdd} {9.5*period} {vdd} {9.5*period+edge} 0
+                       {14*period} 0 {14*period+edge} {vdd} {15.5*period} {vdd} {15.5*period+edge} 0
+                       {19*period} 0 {19*period+edge} {vdd} {20.5*period} {vdd} {20.5*period+edge} 0)
Ven      en_l     0 {vdd}

Rtrack   track_l  track_a  1k
Rsample  sample_l sample_a 1k
Rclk     clk_l    clk_a    1k
Ren      en_l     en_a     1k
Rswap    swap_l   swap_a   1k
Raz      az_l     az_a     1k
XBTRACK  track    track_a  vdd 0 sg13g2_buf_2
XBSAMPLE sample   sample_a vdd 0 sg13g2_buf_2
XBCLK    clk      clk_a    vdd 0 sg13g2_buf_2
XBEN     en       en_a     vdd 0 sg13g2_buf_2
XBSWAP   swap     swap_a   vdd 0 sg13g2_buf_2
XBAZ     az       az_a     vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Detector, comparator and the logic input behind it
* ------------------------------------------------------------------------------

XDET     in en track sample hold prev det_bias vdd_det 0 peakdet
XCMP     hold prev clk swap az outp vdd 0 comparator
XBOUT    better outp vdd 0 sg13g2_buf_2

.control
let period = 31.25e-9
save v(hold) v(prev) v(in) v(lna) v(vdd) i(vdet)

* ------------------------------------------------------------------------------
* Copy: hold less prev at the straight strobes
* ------------------------------------------------------------------------------

* hold freezes at the straight strobe's own edge, so each difference is read
* late in that strobe, after the switch has opened. The first decision's
* difference is the detector's drift from its start, which enters the first
* decision whole.
tran 10p 660n 0 10p
let tstrobe = 7.4*period
meas tran prev_strobe find v(prev) at=$&tstrobe > /dev/null
meas tran hold_strobe find v(hold) at=$&tstrobe > /dev/null
let drift = (hold_strobe - prev_strobe)*1e3
let tstrobe = 13.4*period
meas tran prev_strobe find v(prev) at=$&tstrobe > /dev/null
meas tran hold_strobe find v(hold) at=$&tstrobe > /dev/null
let copy_at_13 = (prev_strobe - hold_strobe)*1e3
let tstrobe = 18.4*period
meas tran prev_strobe find v(prev) at=$&tstrobe > /dev/null
meas tran hold_strobe find v(hold) at=$&tstrobe > /dev/null
let copy_at_18 = (prev_strobe - hold_strobe)*1e3
let copy_signed = copy_at_13
if abs(copy_at_18) gt abs(copy_signed)
  let copy_signed = copy_at_18
end
let start_drift = abs(drift)
echo "start_drift_signed_mv = $&drift"
echo "start_drift_mv = $&start_drift"
echo "copy_second_decision_mv = $&copy_at_13"
echo "copy_pipelined_decision_mv = $&copy_at_18"

let tcopy = 5*period - 0.1e-9
let tripple = tcopy - 5/2.44e9
meas tran hold_max max v(hold) from=$&tripple to=$&tcopy > /dev/null
meas tran hold_min min v(hold) from=$&tripple to=$&tcopy > /dev/null
let ripple = (hold_max - hold_min)*1e3

let tfrom = 4*period
let tto = 8*period
meas tran idet avg i(vdet) from=$&tfrom to=$&tto > /dev/null
let current = idet*1e6

let copy_error = abs(copy_signed)
echo "copy_error_mv = $&copy_error"
echo "copy_error_signed_mv = $&copy_signed"
echo "det_current_ua = $&current"
echo "det_ripple_mv = $&ripple"
let supply = v(vdd)[0]
set supply = "$&supply"

* Input capacitance from the fundamental of the tone over 76 whole periods.
linearize v(in) v(lna)
let n1 = floor(5*period/5e-12)
let n2 = n1 + floor(76/2.44e9/5e-12) - 1
let vin = v(in)[n1,n2]
let iin = (v(lna)[n1,n2] - vin)/100
let phase = 2*pi*2.44e9*time[n1,n2]
let vre = mean(vin*cos(phase))
let vim = -mean(vin*sin(phase))
let ire = mean(iin*cos(phase))
let iim = -mean(iin*sin(phase))
let cin = (iim*vre - ire*vim)/(vre*vre + vim*vim)/(2*pi*2.44e9)*1e15
echo "det_cin_ff = $&cin"

* ------------------------------------------------------------------------------
* Gain and fall rate: the amplitude steps from 160 to 140 mV, track closed
* ------------------------------------------------------------------------------

alter @vtrack[pwl]  = [ 0 $supply 1 $supply ]
alter @vsample[pwl] = [ 0 0 1 0 ]
alter @vclk[pwl]    = [ 0 0 1 0 ]
alter @venv[pwl]    = [ 0 0.16 187.5e-9 0.16 187.6e-9 0.14 1 0.14 ]
tran 10p 312.5n 0 10p
meas tran hold_high avg v(hold) from=183.4n to=187.5n > /dev/null
meas tran hold_low avg v(hold) from=308.4n to=312.5n > /dev/null
let gain = (hold_high - hold_low)/0.02
let level20 = hold_high - 0.2*(hold_high - hold_low)
let level80 = hold_high - 0.8*(hold_high - hold_low)
meas tran t20 when v(hold)=$&level20 fall=1 td=187.5n > /dev/null
meas tran t80 when v(hold)=$&level80 fall=1 td=187.5n > /dev/null
let rate = 0.6*(hold_high - hold_low)/(t80 - t20)*1e-6
echo "det_gain = $&gain"
echo "det_slew_mv_ns = $&rate"
.endc
