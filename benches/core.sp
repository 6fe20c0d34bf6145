* niscal core: gain of the drawn core at the code-16 tuning level
* ==============================================================================
* core.sp  Drawn core with lumped coils, mixer load and bench bias
* ==============================================================================

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Source, coils and core
* ------------------------------------------------------------------------------
Vs     emf    0      dc 0 ac 1
Rs     emf    rfin   50
XLg    rfin   in     inductor_q10 ind=8n
Xcore  in     gate   src   out   vbias vtune en track sample hold prev det_bias vdd 0 niscal_core
XLs    src    0      inductor_q10 ind=2.0n
XLd    vdd    out    inductor_q10 ind=11n

* ------------------------------------------------------------------------------
* Mixer load
* ------------------------------------------------------------------------------
Cmix   out    vdd    200f
Rmix   out    vdd    2k noisy=0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* LNA gate bias, as in the bias cell
Iref   vdd    iref   88u
XMr    iref   iref   0     0     sg13_lv_nmos w=5u l=0.13u ng=1
XRf    iref   vbias  0     rppd  w=0.5u l=19.5u b=0
XCb    vbias  0      cap_cmim w=40u l=40u

* Detector load reference
Idet   vdd    det_bias 10u
XMdb   det_bias det_bias 0 0   sg13_lv_nmos w=1u l=1u ng=1

* ------------------------------------------------------------------------------
* Tuning and detector controls
* ------------------------------------------------------------------------------
* Code-16 level of the string DAC. The tap resistance is f(1 - f) vdd / I of
* the string, about 2 kOhm at 139 uA.
Vtune  vlevel 0      {0.62 * vdd}
Rtap   vlevel vtune  2k

* Detector off
Ven    en     0      0
Vtr    track  0      0
Vsa    sample 0      0

.control
op
ac lin 1 2.44e9 2.44e9
let gain = db(v(out))
echo gain_db = $&gain
.endc
.end
