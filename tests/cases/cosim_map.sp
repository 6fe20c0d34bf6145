NISCAL search logic in d_cosim, listed strobe answers
* ==============================================================================
* cosim_map.sp  Port order of the search logic in d_cosim
* ==============================================================================
* Runs from the folder that holds niscal_cosim.vvp and writes cosim_map.txt there.
* The release of reset falls between rising edges E0 (72.5 ns) and E1. The
* logic reads better at E6 and E7 (the straight and crossed strobes of the
* first decision), then E12 and E13, E18 and E19, E24 and E25, and in the
* landing E30 and E31, E35 and E36, E40 and E41, E45 and E46. better is high
* at E6, E13, E18, E25, E30, E31, E35 and E41 only, so the peak search ends on
* code 28, the first and last landing pairs are undecided, and code 22 is held.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vclk    clk    0  pulse(0 1.2 10n 50p 50p 15.575n 31.25n)
vrst    rst_n  0  pwl(0 0 93.125n 0 93.175n 1.2)
vbetter better 0  pwl(0 0 244.375n 0 244.425n 1.2 275.625n 1.2 275.675n 0
+                     463.125n 0 463.175n 1.2 494.375n 1.2 494.425n 0
+                     619.375n 0 619.425n 1.2 650.625n 1.2 650.675n 0
+                     838.125n 0 838.175n 1.2 869.375n 1.2 869.425n 0
+                     994.375n 0 994.425n 1.2 1056.875n 1.2 1056.925n 0
+                     1150.625n 0 1150.675n 1.2 1181.875n 1.2 1181.925n 0
+                     1338.125n 0 1338.175n 1.2 1369.375n 1.2 1369.425n 0)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

ain  [better rst_n clk] [better_d rst_n_d clk_d] to_logic
alogic [better_d rst_n_d clk_d]
+      [az_d atten_d swap_d range_end_d done_d cmp_clk_d sample_d track_d det_en_d c4_d c3_d c2_d c1_d c0_d] search
aout [az_d atten_d swap_d range_end_d done_d cmp_clk_d sample_d track_d det_en_d c4_d c3_d c2_d c1_d c0_d]
+    [az atten swap range_end done cmp_clk sample track det_en c4 c3 c2 c1 c0] to_level

.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)
.model search   d_cosim(simulation="ivlng" sim_args=["niscal_cosim.vvp"] delay=50p)
.model to_level dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.8u
wrdata cosim_map.txt v(clk) v(rst_n) v(c0) v(c1) v(c2) v(c3) v(c4) v(det_en) v(track) v(sample) v(cmp_clk) v(swap) v(atten) v(done) v(range_end) v(az)
quit
.endc

.end
