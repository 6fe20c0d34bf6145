* ==============================================================================
* niscal.sp  NISCAL top: LNA, tuning loop blocks and lumped coils
* ==============================================================================
* Included by the decks after inductor_q10.sp, never listed as a cell. The
* logic sits outside: its outputs enter here and reach the analog pins through
* kit buffers, as the standard cells drive them on silicon.

.subckt niscal rfin out iref code0 code1 code2 code3 code4 det_en track sample
+ cmp_clk better vdd vss lg=8n

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
XLg    rfin   in       inductor_q10 ind={lg}
Xcore  in     gate     src out vbias vtune en_b track_b sample_b hold prev det_bias vdd vss niscal_core
XLs    src    vss      inductor_q10 ind=2.4n
XLd    vdd    out      inductor_q10 ind=11n

* ------------------------------------------------------------------------------
* Bias and tuning
* ------------------------------------------------------------------------------
Xbias  iref   vbias    det_bias vdd vss bias
Xdac   c0 c1 c2 c3 c4  vtune vdd vss dac

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
Xcmp   hold   prev     clk_b better vdd vss comparator

* ------------------------------------------------------------------------------
* Logic interface cells
* ------------------------------------------------------------------------------
Xb0    c0        code0      vdd vss sg13g2_buf_2
Xb1    c1        code1      vdd vss sg13g2_buf_2
Xb2    c2        code2      vdd vss sg13g2_buf_2
Xb3    c3        code3      vdd vss sg13g2_buf_2
Xb4    c4        code4      vdd vss sg13g2_buf_2
Xben   en_b      det_en     vdd vss sg13g2_buf_2
Xbtr   track_b   track      vdd vss sg13g2_buf_2
Xbsa   sample_b  sample     vdd vss sg13g2_buf_2
Xbck   clk_b     cmp_clk    vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The gate node is inside the drawn core. Its three loads stand for the wiring
* and the cap_cmim bottom plates of C_dc and C_c (about 7 aF/um^2 and 27 aF/um
* of edge), which the kit's model leaves out and extraction adds, and they go
* once the extracted core is simulated here. Hold and prev get equal loads, so
* the comparator sees no wiring imbalance.
Cw_gate  gate   vss  20f
Cp_dc    gate   vss  35f
Cp_c     gate   vss  32f
Cw_out   out    vss  20f
Cw_vtune vtune  vss  10f
Cw_hold  hold   vss  5f
Cw_prev  prev   vss  5f

.ends niscal
