* ==============================================================================
* comparator.sp  Comparator dead band on the detector's floating caps
* ==============================================================================

* One seed's transient stalls on the clock edge with the default charge
* tolerance (timestep too small at tt, seed 3); a tighter one steps through it.
.option chgtol=1e-16

* ------------------------------------------------------------------------------
* Supply, reference and detector input
* ------------------------------------------------------------------------------

.param period = 31.25n
.param edge   = 100p
.param start  = {period}

Vsup     vdd      0        {vdd}
Iref     vdd      det_bias 10u
XMREF    det_bias det_bias 0 0 sg13_lv_nmos w=1u l=1u

* The detector input sits at the peak of a 150 mV tone; the step after the
* sample switch opens sets the difference that the bisection moves.
Vlevel   level    0        {vdd-0.09+0.15}
Vstep    lna      level    pwl(0 0 1 0)
Rlna     lna      in       100

* ------------------------------------------------------------------------------
* One decision as the loop drives it
* ------------------------------------------------------------------------------

* sample falls at start, one clock after the operating point, and track is
* high from there to the straight strobe. az and swap
* fall half a clock earlier, as they do when the previous decision ends one
* clock of tracking before. The straight strobe comes at the freeze edge and
* the crossed one half a clock after swap rises.
Vtrack   track_l  0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*period} {vdd} {start+2*period+edge} 0)
Vsample  sample_l 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0)
Vaz      az_l     0 pwl(0 {vdd} {start-0.5*period} {vdd} {start-0.5*period+edge} 0)
Vswap    swap_l   0 pwl(0 {vdd} {start-0.5*period} {vdd} {start-0.5*period+edge} 0
+                       {start+3*period} 0 {start+3*period+edge} {vdd})
Vclk     clk_l    0 pwl(0 0 {start+2*period} 0 {start+2*period+edge} {vdd}
+                       {start+2.5*period} {vdd} {start+2.5*period+edge} 0
+                       {start+3.5*period} 0 {start+3.5*period+edge} {vdd}
+                       {start+4*period} {vdd} {start+4*period+edge} 0)
Ven      en_l     0 {vdd}

Rtrack   track_l  track_a  1k
Rsample  sample_l sample_a 1k
Rswap    swap_l   swap_a   1k
Raz      az_l     az_a     1k
Rclk     clk_l    clk_a    1k
Ren      en_l     en_a     1k
XBTRACK  track    track_a  vdd 0 sg13g2_buf_2
XBSAMPLE sample   sample_a vdd 0 sg13g2_buf_2
XBSWAP   swap     swap_a   vdd 0 sg13g2_buf_2
XBAZ     az       az_a     vdd 0 sg13g2_buf_2
XBCLK    clk      clk_a    vdd 0 sg13g2_buf_2
XBEN     en       en_a     vdd 0 sg13g2_buf_2

XDET     in en track sample hold prev det_bias vdd 0 peakdet
Vcmp     vdd      vdd_cmp  0
XCMP     hold prev clk swap az outp vdd_cmp 0 comparator
XBOUT    better outp vdd 0 sg13g2_buf_2

.control
save v(hold) v(prev) v(outp) v(vdd) i(vcmp)

* Times in seconds from the start of the record. The pair is read as frozen,
* just before swap rises, together with the straight decision, since hold
* freezes at the straight strobe's own edge. The crossed difference is read
* 0.2 ns before its clock edge and the crossed decision after the clock has
* fallen, so that the SR latch must hold it. The static current is read
* with the pair frozen, after the straight strobe has set the SR latch, which
* the operating point can leave balanced at mid-rail.
let period           = 31.25e-9
let start            = period
let rise             = start + 1e-9
let steady           = rise + 1e-9
let frozen           = start + 3*period - 1e-9
let crossed_strobe   = start + 3.5*period - 0.2e-9
let read_crossed     = start + 4*period + 2e-9
let stop             = start + 4*period + 3e-9
let bound            = 0.012
let trials           = 10
let level            = 0
let k                = 0
let low              = 0
let high             = 0
let straight_low     = 0
let straight_high    = 0
let crossed_low      = 0
let crossed_high     = 0
let share            = 0
let straight_at_low  = 0
let crossed_at_low   = 0
let straight_at_high = 0
let crossed_at_high  = 0
let offset           = 0
let crossed_offset   = 0
let dead_band        = 0
let band_low         = 0
let band_high        = 0
let supply           = 0

* ------------------------------------------------------------------------------
* Bounds: both strobes must switch inside the step range
* ------------------------------------------------------------------------------

let level = -bound
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n $&stop
meas tran out_straight find v(outp) at=$&frozen > /dev/null
meas tran out_crossed find v(outp) at=$&read_crossed > /dev/null
meas tran hold_frozen find v(hold) at=$&frozen > /dev/null
meas tran prev_frozen find v(prev) at=$&frozen > /dev/null
meas tran current find i(vcmp) at=$&frozen > /dev/null
let straight_low = hold_frozen - prev_frozen
let crossed_low = straight_low
let straight_at_low = out_straight gt v(vdd)[0]/2
let crossed_at_low  = out_crossed gt v(vdd)[0]/2
let supply = current*1e6

let level = bound
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n $&stop
meas tran out_straight find v(outp) at=$&frozen > /dev/null
meas tran out_crossed find v(outp) at=$&read_crossed > /dev/null
meas tran hold_frozen find v(hold) at=$&frozen > /dev/null
meas tran prev_frozen find v(prev) at=$&frozen > /dev/null
meas tran hold_crossed find v(hold) at=$&crossed_strobe > /dev/null
meas tran prev_crossed find v(prev) at=$&crossed_strobe > /dev/null
let straight_high = hold_frozen - prev_frozen
let crossed_high = straight_high
let straight_at_high = out_straight gt v(vdd)[0]/2
let crossed_at_high  = out_crossed gt v(vdd)[0]/2
let share = (hold_crossed - prev_crossed)/(hold_frozen - prev_frozen)

if straight_at_low + (1 - straight_at_high) gt 0
  echo "straight strobe does not switch within the step range; no dead band"
  quit 1
end
if (1 - crossed_at_low) + crossed_at_high gt 0
  echo "crossed strobe does not switch within the step range; no dead band"
  quit 1
end

* ------------------------------------------------------------------------------
* Straight strobe: outp rises when hold is above prev
* ------------------------------------------------------------------------------

let low  = -bound
let high = bound
let k    = 0
while k lt trials
  let level = (low + high)/2
  alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
  tran 0.2n $&stop
  meas tran out_straight find v(outp) at=$&frozen > /dev/null
  meas tran hold_frozen find v(hold) at=$&frozen > /dev/null
  meas tran prev_frozen find v(prev) at=$&frozen > /dev/null
  if out_straight gt v(vdd)[0]/2
    let high   = level
    let straight_high = hold_frozen - prev_frozen
  else
    let low   = level
    let straight_low = hold_frozen - prev_frozen
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Crossed strobe: outp falls when hold is above prev
* ------------------------------------------------------------------------------

let low  = -bound
let high = bound
let k    = 0
while k lt trials
  let level = (low + high)/2
  alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
  tran 0.2n $&stop
  meas tran out_crossed find v(outp) at=$&read_crossed > /dev/null
  meas tran hold_frozen find v(hold) at=$&frozen > /dev/null
  meas tran prev_frozen find v(prev) at=$&frozen > /dev/null
  if out_crossed gt v(vdd)[0]/2
    let low   = level
    let crossed_low = hold_frozen - prev_frozen
  else
    let high   = level
    let crossed_high = hold_frozen - prev_frozen
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures, with both thresholds as the frozen pair's difference
* ------------------------------------------------------------------------------

let offset         = (straight_low + straight_high)/2*1e3
let crossed_offset = (crossed_low + crossed_high)/2*1e3
let dead_band      = abs(offset - crossed_offset)
let band_low       = offset
let band_high      = crossed_offset
if crossed_offset lt offset
  let band_low  = crossed_offset
  let band_high = offset
end
echo "offset_mv = $&offset"
echo "crossed_offset_mv = $&crossed_offset"
echo "dead_band_mv = $&dead_band"
echo "dead_band_low_mv = $&band_low"
echo "dead_band_high_mv = $&band_high"
echo "share = $&share"
echo "supply_ua = $&supply"
.endc
