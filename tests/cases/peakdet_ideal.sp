* ==============================================================================
* peakdet_ideal.sp  Stand-in detector with known figures
* ==============================================================================

* An ideal peak follower (node peak) that droops at droop_rate, with hold at
* half of it (or at 0.6 V with level = 1) plus a tone of amplitude ripple,
* prev offset from hold by copy, 15 fF on in and 7 uA from vdd.
.subckt peakdet in en track sample hold prev det_bias vdd vss
Cin    in    vss 15f
Iload  vdd   vss 7u
Bcharge vss  peak I = 10m*max(v(in,vss) - v(peak,vss), 0)
Idroop peak  vss {droop_rate*1p}
Cpeak  peak  vss 1p
Bhold  hold  vss V = (1 - level)*0.5*v(peak,vss) + level*0.6 + ripple*sin(2*pi*2.44e9*time)
Bprev  prev  vss V = v(hold,vss) + copy
.ends peakdet
