* niscal model, comparator offset
* ==============================================================================
* model_comparator.sp  Comparator offset behind the detector's hold and prev caps
* ==============================================================================
* model_bench.py fills in the placeholders, with a mismatch header and its own seed,
* and runs one copy a seed in its run folder.

.include @{header}
.include @{netlist}

* ------------------------------------------------------------------------------
* Supply, bias and detector input
* ------------------------------------------------------------------------------
Vdd      vdd      0        @{vdd}
Iref     vdd      iref     @{iref}
Xbias    iref     vbias    det_bias vdd 0 bias

* The follower input sits at the tone's peak; the step after sample opens sets
* the difference between hold and prev that the bisection moves.
Vlevel   level    0        @{level}
Vstep    drive    level    pwl(0 0 1 0)
Rdrive   drive    in       200

* ------------------------------------------------------------------------------
* Straight strobe of one decision, as the loop drives it
* ------------------------------------------------------------------------------
* sample falls one clock after the operating point, az and swap half a clock
* before it, and track rises with it and falls at the straight strobe's own
* edge two clocks later.
Vtrack   track_l  0 pwl(0 0 31.25n 0 31.35n @{vdd} 93.75n @{vdd} 93.85n 0)
Vsample  sample_l 0 pwl(0 @{vdd} 31.25n @{vdd} 31.35n 0)
Vswap    swap_l   0 pwl(0 @{vdd} 15.625n @{vdd} 15.725n 0)
Vaz      az_l     0 pwl(0 @{vdd} 15.625n @{vdd} 15.725n 0)
Vclk     clk_l    0 pwl(0 0 93.75n 0 93.85n @{vdd} 109.375n @{vdd} 109.475n 0)
Ven      en_l     0 @{vdd}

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
XCMP     hold prev clk swap az outp vdd 0 comparator
XBOUT    better outp vdd 0 sg13g2_buf_2

.options method=gear

* ------------------------------------------------------------------------------
* Bisection on the step
* ------------------------------------------------------------------------------
* The pair is read as frozen, 1 ns before swap would rise, together with the
* decision.
.control
save v(hold) v(prev) v(outp)
let low    = -@{bound}
let high   = @{bound}
let rise   = 32.25e-9
let steady = 33.25e-9
let frozen = 123e-9
let trial  = 0
let difference      = 0
let low_difference  = 0
let high_difference = 0
let low_decision    = 0
let high_decision   = 0

let level = low
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n 124n
meas tran out find v(outp) at=$&frozen
meas tran hold_strobe find v(hold) at=$&frozen
meas tran prev_strobe find v(prev) at=$&frozen
let low_difference = hold_strobe - prev_strobe
let low_decision = out gt @{vdd}/2

let level = high
alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
tran 0.2n 124n
meas tran out find v(outp) at=$&frozen
meas tran hold_strobe find v(hold) at=$&frozen
meas tran prev_strobe find v(prev) at=$&frozen
let high_difference = hold_strobe - prev_strobe
let high_decision = out gt @{vdd}/2
echo "bracket $&low_decision $&high_decision"

while trial lt @{trials}
  let level = (low + high)/2
  alter @vstep[pwl] = [ 0 0 $&rise 0 $&steady $&level 1 $&level ]
  tran 0.2n 124n
  meas tran out find v(outp) at=$&frozen
  meas tran hold_strobe find v(hold) at=$&frozen
  meas tran prev_strobe find v(prev) at=$&frozen
  let difference = hold_strobe - prev_strobe
  if out gt @{vdd}/2
    let high = level
    let high_difference = difference
  else
    let low = level
    let low_difference = difference
  end
  let trial = trial + 1
end
echo "offset $&low_difference $&high_difference"
.endc

.end
