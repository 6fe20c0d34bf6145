* ==============================================================================
* lna.sp  Inductively degenerated nMOS cascode LNA core
* ==============================================================================

.subckt lna in gate src out vbias vdd vss

* Input coupling and gate bias
XCdc  in    gate  cap_cmim w=74.8u l=74.8u           $ 8.4 pF, the largest single MIM (MIM.g): 7.8 ohm at 2.44 GHz, less to cancel at 0.85 Lg
XRb   vbias gate  vss rppd w=0.5u l=9.75u b=0        $ 5 kOhm: with C_dc to the source, 42 ns for the gate bias

* Common source, 20 fingers of 10 um in two-finger cells. The RF model gives
* each instance one fixed gate resistance that ng does not divide, so the cells
* are parallel copies (m) and the resistance falls as it would on silicon.
* Extraction splits M1 finger by finger into non-quasi-static instances, so
* the fingers are 10 um wide to keep their number down.
XM1   d1    gate  src vss sg13_lv_nmos w=20u l=0.13u ng=2 m=10 rfmode=1     $ 18 uA/um at 3.6 mA; the width that still matches at 0.85 Lg

* Cascode, gate on vdd. Its gate resistance does not matter, so it is a
* plain quasi-static device, which costs far less in a transient.
XM2   out   vdd   d1  vss sg13_lv_nmos w=128u l=0.13u ng=4                  $ 28 uA/um leaves 0.55 V across M1 at 1.2 V

* Gain setting load, in parallel with Ld
XRL   out   vdd   vss rppd w=4u l=4.35u b=0          $ 300 ohm: 16.6 dB from the source EMF at tt, held code 18

* Local decoupling
XCdec vdd   vss   cap_cmim w=60u l=60u               $ 5.4 pF

.ends lna
