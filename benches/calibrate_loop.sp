* niscal closed-loop calibration
* ==============================================================================
* calibrate_loop.sp  Closed loop with the search in cosimulation
* ==============================================================================
* calibrate.py fills in the placeholders and runs the copy in its run folder.
* The supply, reference and reset sources differ in the power-up and
* reset-midway runs.

.include @{header}
.include @{netlist}

.include @{root}/circuits/inductor_q10.sp
.include @{root}/circuits/niscal.sp

* ------------------------------------------------------------------------------
* Top and mixer load
* ------------------------------------------------------------------------------
Xtop   rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal lg=@{lg}
Vdd    vdd  0    @{supply}
Iref   vdd  iref @{reference}
Cmix   out  vdd  200f
Rmix   out  vdd  2k noisy=0

* ------------------------------------------------------------------------------
* Tone, clock and reset
* ------------------------------------------------------------------------------
Vtone  emf  0    sin(0 0.02 2.44e9)
Rs     emf  rfin 50

Vclk   clk  0    pulse(0 @{vdd} 0 100p 100p 15.525n 31.25n)
Vrst   rstn 0    @{reset}

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------
* The input bridge has one threshold, because a level between two thresholds
* reaches the logic as x, and 0 to x to 1 would be two rising clock edges.
* range_end drives no pin of the core, so it has no kit buffer.
Ain    [better rstn clk] [dbetter drstn dclk] bridge_in
Alogic [dbetter drstn dclk] [daz dat dsw dend ddone dck dsa dtr den d4 d3 d2 d1 d0] search
Aout   [daz dat dsw dend ddone dck dsa dtr den d4 d3 d2 d1 d0]
+      [laz latt lsw range_end done lck lsa ltr len lc4 lc3 lc2 lc1 lc0] bridge_out

.model bridge_in  adc_bridge(in_low=@{threshold} in_high=@{threshold} rise_delay=50p fall_delay=50p)
.model bridge_out dac_bridge(out_low=0 out_high=@{vdd} t_rise=50p t_fall=50p)
.model search     d_cosim(simulation="ivlng" sim_args=["@{vvp}"])

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* KLU solves the extracted netlist's matrix about a quarter faster than Sparse,
* with the same waveform after the first 10 ns (0.1 uV at the output).
.options method=trap reltol=1e-4 rshunt=1e12 klu

.control
set wr_singlescale
save v(out) v(emf) i(vdd) v(done) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(range_end) v(xtop.hold) v(xtop.prev) v(lck) v(lsa) v(ltr) v(latt)
tran 10p @{stop} 0 10p
rusage all
wrdata tran.txt v(out) v(emf) i(vdd) v(done) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(range_end) v(xtop.hold) v(xtop.prev) v(lck) v(lsa) v(ltr) v(latt)

print @n.xtop.xbias.xm1r.nsg13_lv_nmos[delvto]
print @n.xtop.xcmp.xmip.nsg13_lv_nmos[delvto]
print @n.xtop.xcmp.xmin.nsg13_lv_nmos[delvto]
print @n.xtop.xdac.xsb4.nsg13_lv_nmos[delvto]
.endc

.end
