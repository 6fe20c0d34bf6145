* ==============================================================================
* lna.sp  Inductively degenerated nMOS cascode LNA core
* ==============================================================================

.subckt lna in gate src out vbias vdd vss

* Input coupling and gate bias
XCdc  in    gate  cap_cmim w=63.2u l=63.2u           $ 6 pF, 11 ohm at 2.44 GHz, absorbed in Lg
XRb   vbias gate  vss rppd w=0.5u l=39u b=0          $ 20 kOhm: 0.1 dB of NF, gate settles in 10 ns

* Common source, 48 unit fingers of 5 um
XM1   d1    gate  src vss sg13_lv_nmos w=240u l=0.13u ng=48   $ 17 uA/um, gm/ID 11, gm 44 mS at 4 mA; Cgs sets Re(Zin) with Ls

* Cascode, gate on vdd
XM2   out   vdd   d1  vss sg13_lv_nmos w=160u l=0.13u ng=48   $ 25 uA/um leaves 0.6 V across M1 at 1.2 V

* Gain setting load, in parallel with Ld
XRL   out   vdd   vss rppd w=4u l=2.82u b=0          $ 200 ohm: 18 dB from the source EMF at tt

* Local decoupling
XCdec vdd   vss   cap_cmim w=60u l=60u               $ 5.4 pF

.ends lna
