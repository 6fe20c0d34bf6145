* ==============================================================================
* lna.sp  Inductively degenerated nMOS cascode LNA core
* ==============================================================================

.subckt lna in gate src out vbias vdd vss

* Input coupling and gate bias
XCdc  in    gate  cap_cmim w=63.2u l=63.2u           $ 6 pF, 11 ohm at 2.44 GHz, absorbed in Lg
XRb   vbias gate  vss rppd w=0.5u l=39u b=0          $ 20 kOhm: 0.1 dB of NF, gate settles in 10 ns

* Common source, 16 fingers of 10 um in two-finger cells. The RF model gives
* each instance one fixed gate resistance that ng does not divide, so the cells
* are parallel copies (m) and the resistance falls as it would on silicon.
XM1   d1    gate  src vss sg13_lv_nmos w=20u l=0.13u ng=2 m=10 rfmode=1     $ 200 um: Cgs small enough that the gain peak needs varactor C

* Cascode, gate on vdd, so its gate resistance does not matter and the plain
* quasi-static model serves
XM2   out   vdd   d1  vss sg13_lv_nmos w=128u l=0.13u ng=4                  $ 27 uA/um leaves 0.55 V across M1 at 1.2 V

* Gain setting load, in parallel with Ld
XRL   out   vdd   vss rppd w=4u l=4.35u b=0          $ 300 ohm: 17.9 dB from the source EMF at tt

* Local decoupling
XCdec vdd   vss   cap_cmim w=60u l=60u               $ 5.4 pF

.ends lna
