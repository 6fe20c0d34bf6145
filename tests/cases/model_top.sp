* ==============================================================================
* model_top.sp  Top excerpt with known coil values for the model's parser
* ==============================================================================

.subckt niscal rfin out iref code0 code1 code2 code3 code4 det_en track sample
+ cmp_clk swap atten az better vdd vss lg=7.5n

XLg    rfin   in       inductor_q10 ind={lg}
XLs    src    vss      inductor_q10 ind=1.5n       $ degeneration
XLd    vdd    out      inductor_q10 ind=12n
Cw_out   out    vss  25f
Cw_hold  hold   vss  5f

.ends niscal
