* ==============================================================================
* niscal.sp  NISCAL top: LNA, tuning loop blocks and lumped coils
* ==============================================================================
* Included by the decks after inductor_q10.sp, never listed as a cell. The
* logic sits outside: its outputs enter here and reach the analog pins through
* kit buffers, as the standard cells drive them on silicon.

.subckt niscal rfin out iref code0 code1 code2 code3 code4 det_en track sample
+ cmp_clk swap atten az better vdd vss lg=8n

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
XLg    rfin   in       inductor_q10 ind={lg}
Xcore  in     gate     src out vbias vtune en_b track_b sample_b hold prev det_bias vdd vss niscal_core
XLs    src    vss      inductor_q10 ind=2.0n       $ real part for 0.85 to 1.15 Lg, extracted core
XLd    vdd    out      inductor_q10 ind=11n
Xatt   out    atten_b  vdd vss attenuator

* ------------------------------------------------------------------------------
* Bias and tuning
* ------------------------------------------------------------------------------
Xbias  iref   vbias    det_bias vdd vss bias
Xdac   c0 c1 c2 c3 c4  vtune vdd vss dac

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
Xcmp   hold   prev     clk_b swap_b az_b better vdd vss comparator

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
Xbsw   swap_b    swap       vdd vss sg13g2_buf_2
Xbat   atten_b   atten      vdd vss sg13g2_buf_2
Xbaz   az_b      az         vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The gate node is inside the drawn core, so its wiring and plate loads come
* from extraction. These stand for the wiring outside the core, to the coil,
* the mixer, the DAC and the comparator. Hold and prev get equal loads, so the
* comparator sees no wiring imbalance.
Cw_out   out    vss  20f
Cw_vtune vtune  vss  10f
Cw_hold  hold   vss  5f
Cw_prev  prev   vss  5f

.ends niscal
