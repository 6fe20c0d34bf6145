* ==============================================================================
* bias.sp  Unit-finger replica bias for the LNA and detector
* ==============================================================================
* The replica is one M1 finger, diode connected, so M1 runs at 40 times iref.
* Its drain sits at vbias, which matches M1's drain at tt only (about 0.55 V).
* A cascode or follower to copy M1's drain voltage at every corner did not fit
* in 1.08 V at ss_cold, because vbias alone is 0.66 V there.

.subckt bias iref vbias det_bias vdd vss

* Replica of one M1 finger
XM1r  iref  iref  vss  vss sg13_lv_nmos w=5u   l=0.13u ng=1   $ one M1 finger: iref sets M1's density
XRf   iref  vbias vss  rppd w=0.5u l=19.5u b=0                $ 10 kOhm with Cb filters the replica's noise
XCb   vbias vss   cap_cmim w=40u l=40u                        $ 2.4 pF, pole at 6.6 MHz

* Detector bias, 10 uA into a 1u/1u diode
XMx   dpm   iref  vss  vss sg13_lv_nmos w=0.9u l=0.13u ng=1   $ 10 uA at iref = 88 uA; narrow, so more than 0.12 of a finger
XMp1  dpm   dpm   vdd  vdd sg13_lv_pmos w=2u   l=1u    ng=1   $ mirror input
XMp2  det_bias dpm vdd vdd sg13_lv_pmos w=2u   l=1u    ng=1   $ 1:1 into the detector reference
XMdb  det_bias det_bias vss vss sg13_lv_nmos w=1u l=1u ng=1   $ gate reference for the detector load
XCd   det_bias vss cap_cmim w=20u l=20u                       $ 0.6 pF against switching kicks

.ends bias
