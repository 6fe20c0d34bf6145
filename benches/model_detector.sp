* niscal model, peak detector
* ==============================================================================
* model_detector.sp  Held level of the peak detector against tone amplitude
* ==============================================================================
* model_bench.py fills in the placeholders and runs the copy in its run folder.

.include @{header}
.include @{netlist}

* ------------------------------------------------------------------------------
* Supply, bias and switch drive
* ------------------------------------------------------------------------------
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{iref}
Xbias  iref vbias det_bias vdd 0 bias

Vlen   len  0    @{vdd}
Vltr   ltr  0    @{vdd}
Vlsa   lsa  0    @{vdd}
Xben   en     len  vdd 0 sg13g2_buf_2
Xbtr   track  ltr  vdd 0 sg13g2_buf_2
Xbsa   sample lsa  vdd 0 sg13g2_buf_2

Xdet   in en track sample hold prev det_bias vdd 0 peakdet

* ------------------------------------------------------------------------------
* Tone at the LNA output level, amplitude in steps
* ------------------------------------------------------------------------------
* The amplitude rises from step to step, since the detector follows a rising
* peak at once and a falling one only through its load current.
Vamp   amplitude 0 pwl(@{steps})
Btone  tone 0    v = @{out_dc} + v(amplitude)*sin(2*3.14159265358979*2.44e9*time)
Rtone  tone in   @{r_source}

.options method=gear
.tran 5p @{stop} 0 10p

.control
run
let step = 0
while step < @{count}
  let start = @{window_start} + step*@{dwell}
  let finish = start + @{window}
  let early = start - 30e-9
  let late = finish - 30e-9
  meas tran level avg v(hold) from=$&start to=$&finish
  meas tran before avg v(hold) from=$&early to=$&late
  echo "detector $&step $&level $&before"
  let step = step + 1
end
.endc

.end
