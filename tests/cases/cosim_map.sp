NISCAL search logic in d_cosim, alternating answers
* ==============================================================================
* cosim_map.sp  Port order of the search logic in d_cosim
* ==============================================================================
* Runs from the folder that holds niscal_cosim.vvp and writes cosim_map.txt there.
* The logic reads better at rising edges 16 and 17 after the release of reset
* (the straight and crossed strobes of the first decision), then 25 and 26, and
* so on every nine clocks. better is high at 16, 26, 34, 44, 52 and 62 only,
* so the pairs answer 1, 0, 1, 0, 1, 0 and the search ends on code 30.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vclk    clk    0  pulse(0 1.2 10n 50p 50p 15.575n 31.25n)
vrst    rst_n  0  pwl(0 0 93.125n 0 93.175n 1.2)
vbetter  better mid pulse(0 1.2 556.875n 50p 50p 31.15n 562.5n)
vbetter2 mid    0   pulse(0 1.2 869.375n 50p 50p 31.15n 562.5n)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

ain  [better rst_n clk] [better_d rst_n_d clk_d] to_logic
alogic [better_d rst_n_d clk_d]
+      [swap_d range_end_d done_d cmp_clk_d sample_d track_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
aout [swap_d range_end_d done_d cmp_clk_d sample_d track_d det_en_d c4_d c3_d c2_d c1_d c0_d]
+    [swap range_end done cmp_clk sample track det_en c4 c3 c2 c1 c0] to_level

.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)
.model search   d_cosim(simulation="ivlng" sim_args=["niscal_cosim.vvp"] delay=50p)
.model to_level dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2.25u
wrdata cosim_map.txt v(clk) v(rst_n) v(c0) v(c1) v(c2) v(c3) v(c4) v(det_en) v(track) v(sample) v(cmp_clk) v(swap) v(done) v(range_end)
quit
.endc

.end
