* ==============================================================================
* comparator.sp  Comparator offset on the detector's floating caps
* ==============================================================================

* One seed's transient stalls on the clock edge with the default charge
* tolerance (timestep too small at tt, seed 3); a tighter one steps through it.
.option chgtol=1e-16

* ------------------------------------------------------------------------------
* Supply, reference and detector input
* ------------------------------------------------------------------------------

.param period = 31.25n
.param edge   = 100p

Vsup     vdd      0        {vdd}
Iref     vdd      det_bias 10u
XMREF    det_bias det_bias 0 0 sg13_lv_nmos w=1u l=1u

* The detector input sits at the peak of a 150 mV tone; the step after the
* sample switch opens sets the differential that the bisection moves.
Vlevel   level    0        {vdd-0.09+0.15}
Vstep    lna      level    pwl(0 0 1 0)
Rlna     lna      in       100

* ------------------------------------------------------------------------------
* One strobe: sample opens, the input steps, track opens, clock rises
* ------------------------------------------------------------------------------

Vtrack   track_l  0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+edge} 0)
Vsample  sample_l 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} 0)
Vclk     clk_l    0 pwl(0 0 {3*period} 0 {3*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0)
Ven      en_l     0 {vdd}

Rtrack   track_l  track_a  1k
Rsample  sample_l sample_a 1k
Rclk     clk_l    clk_a    1k
Ren      en_l     en_a     1k
XBTRACK  track    track_a  vdd 0 sg13g2_buf_2
XBSAMPLE sample   sample_a vdd 0 sg13g2_buf_2
XBCLK    clk      clk_a    vdd 0 sg13g2_buf_2
XBEN     en       en_a     vdd 0 sg13g2_buf_2

XDET     in en track sample hold prev det_bias vdd 0 peakdet
XCMP     hold prev clk 0 outp vdd 0 comparator
XBOUT    better outp vdd 0 sg13g2_buf_2

.control
save v(hold) v(prev) v(outp) v(vdd)

* The differential is read 0.2 ns before the clock edge and the decision at
* 3.4 periods, after the SR latch has settled.
let low    = -0.015
let high   = 0.015
let strobe = 3*31.25e-9 - 0.2e-9
let read   = 3.4*31.25e-9
let rise   = 0.5*31.25e-9 + 1e-9
let steady = rise + 1e-9
let trials = 12
let level  = 0
let k      = 0
let decision        = 0
let difference      = 0
let low_decision    = 0
let high_decision   = 0
let low_difference  = 0
let high_difference = 0
let offset          = 0

* ------------------------------------------------------------------------------
* Bounds: the step range must bracket the switching point
* ------------------------------------------------------------------------------

let level = low
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n 125n
meas tran out find v(outp) at=$&read > /dev/null
meas tran hold_strobe find v(hold) at=$&strobe > /dev/null
meas tran prev_strobe find v(prev) at=$&strobe > /dev/null
let low_difference = hold_strobe - prev_strobe
let low_decision = out gt v(vdd)[0]/2

let level = high
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n 125n
meas tran out find v(outp) at=$&read > /dev/null
meas tran hold_strobe find v(hold) at=$&strobe > /dev/null
meas tran prev_strobe find v(prev) at=$&strobe > /dev/null
let high_difference = hold_strobe - prev_strobe
let high_decision = out gt v(vdd)[0]/2

if low_decision + (1 - high_decision) gt 0
  echo "comparator does not switch within the step range; no offset"
  quit 1
end

* ------------------------------------------------------------------------------
* Bisection on the step, keeping the bracketing differentials at the strobe
* ------------------------------------------------------------------------------

while k lt trials
  let level = (low + high)/2
  alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
  tran 0.2n 125n
  meas tran out find v(outp) at=$&read > /dev/null
  meas tran hold_strobe find v(hold) at=$&strobe > /dev/null
  meas tran prev_strobe find v(prev) at=$&strobe > /dev/null
  let difference = hold_strobe - prev_strobe
  let decision = out gt v(vdd)[0]/2
  if decision
    let high = level
    let high_difference = difference
  else
    let low = level
    let low_difference = difference
  end
  let k = k + 1
end

let offset = (low_difference + high_difference)/2*1e3
echo "offset_mv = $&offset"
.endc
