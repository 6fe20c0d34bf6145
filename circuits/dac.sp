* ==============================================================================
* dac.sp  5-bit rppd string DAC with binary-weighted segments
* ==============================================================================
* The string is vss, five segments of 16 to 1 units, R0, vtune, R1, five more
* segments of 1 to 16 units, vdd. Bit k inserts its lower segment and shorts its
* upper one, so the total stays 31 units plus R0 and R1 and vtune rises by one
* unit a code. A code step only moves segments that the carry passes, and each
* closed switch adds resistance, so the output is monotonic while a switch's
* on-resistance stays under one unit (91 Ohm). The taps span 0.394 to 0.831
* of vdd and track the supply. The window is that wide because the varactor's
* C-V transition moves by about 0.07 of vdd between ss_cold and ff_cold.

.subckt dac c0 c1 c2 c3 c4 vtune vdd vss
.param lu = 1.4u

* ------------------------------------------------------------------------------
* Complements
* ------------------------------------------------------------------------------
XN0   n0   c0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1     $ drives two switch gates, 1.1 pF
XP0   n0   c0   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XN1   n1   c1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1   n1   c1   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XN2   n2   c2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2   n2   c2   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XN3   n3   c3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3   n3   c3   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XN4   n4   c4   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4   n4   c4   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Lower string, nMOS shorts near vss
* ------------------------------------------------------------------------------
XRB4  vss  b4   vss  rppd w=4u l={16*lu} b=0                 $ unit of 91 Ohm: 6.5 kOhm string, 178 uA, 29 ns to a quarter step at tt
XSB4  vss  n4   b4   vss  sg13_lv_nmos w=32u l=0.13u ng=8     $ closed when c4 is low; 20 Ohm, a fifth of a unit
XRB3  b4   b3   vss  rppd w=4u l={8*lu}  b=0
XSB3  b4   n3   b3   vss  sg13_lv_nmos w=32u l=0.13u ng=8
XRB2  b3   b2   vss  rppd w=4u l={4*lu}  b=0
XSB2  b3   n2   b2   vss  sg13_lv_nmos w=32u l=0.13u ng=8
XRB1  b2   b1   vss  rppd w=4u l={2*lu}  b=0
XSB1  b2   n1   b1   vss  sg13_lv_nmos w=32u l=0.13u ng=8
XRB0  b1   b0   vss  rppd w=4u l={lu}    b=0
XSB0  b1   n0   b0   vss  sg13_lv_nmos w=32u l=0.13u ng=8
XR0   b0   vtune vss rppd w=4u l={28*lu} b=0

* ------------------------------------------------------------------------------
* Upper string, pMOS shorts near vdd
* ------------------------------------------------------------------------------
XR1   vtune t0  vss  rppd w=4u l={12*lu} b=0
XRT0  t0   t1   vss  rppd w=4u l={lu}    b=0
XST0  t0   n0   t1   vdd  sg13_lv_pmos w=64u l=0.13u ng=16    $ closed when c0 is high; 4 um fingers
XRT1  t1   t2   vss  rppd w=4u l={2*lu}  b=0
XST1  t1   n1   t2   vdd  sg13_lv_pmos w=64u l=0.13u ng=16
XRT2  t2   t3   vss  rppd w=4u l={4*lu}  b=0
XST2  t2   n2   t3   vdd  sg13_lv_pmos w=64u l=0.13u ng=16
XRT3  t3   t4   vss  rppd w=4u l={8*lu}  b=0
XST3  t3   n3   t4   vdd  sg13_lv_pmos w=64u l=0.13u ng=16
XRT4  t4   vdd  vss  rppd w=4u l={16*lu} b=0
XST4  t4   n4   vdd  vdd  sg13_lv_pmos w=64u l=0.13u ng=16

.ends dac
