* ==============================================================================
* varactor.sp  AC-coupled inversion-mode nMOS varactor
* ==============================================================================

.subckt varactor gate vtune vdd vss

* ------------------------------------------------------------------------------
* Size
* ------------------------------------------------------------------------------
* The varactor and both capacitors scale with the total number of gate fingers.
* Keep it even, since the varactor is built of two-finger cells.
.param fingers = 20

* ------------------------------------------------------------------------------
* Coupling and gate bias
* ------------------------------------------------------------------------------
* C_c is 200 fF a finger, about 10 times the code-0 capacitance, so that its
* series loss of tuning range stays near 10 percent. Its bottom plate sits on
* vg, where about 35 fF of plate to substrate (extracted) is a fixed load that
* narrows the range, so C_c is no larger than that.
XCc  gate   vg     cap_cmim  w={sqrt(fingers*135e-12)} l={sqrt(fingers*135e-12)}

* About 12 kOhm. A code step moves vg through the divider of the varactor and
* C_c, and vg returns through R_v. At 100 kOhm that took 550 ns and left 0.31 mV
* between a code reached from below and from above at the strobe (approach
* bench, tt), so R_v is low, at the cost of some Q.
XRv  vdd    vg     vss       rppd      w=0.5u l=4.8u b=3

* ------------------------------------------------------------------------------
* Varactor
* ------------------------------------------------------------------------------
* Only the RF model (rfmode=1) has the channel resistance that sets Q in the
* transition. It also gives each instance a fixed gate resistance that ng does
* not divide, so the fingers are split into parallel cells of two. L = 0.24 um
* keeps the channel's own Q high through the transition, because a lossier
* varactor tilts the gain toward code 31 and pushes the gain peak out of the
* range. The fingers are 6 um wide rather than more of them, since extraction
* makes each finger a non-quasi-static instance: the width buys the range that
* puts the gain peak inside the codes from Lg 0.85 to 1.15 times nominal on the
* extracted core, and the longer finger adds only gate resistance.
XMv  vtune  vg     vtune  vss  sg13_lv_nmos  w=12u l=0.24u ng=2 m={fingers/2} rfmode=1

* ------------------------------------------------------------------------------
* RF bypass
* ------------------------------------------------------------------------------
* C_b is 180 fF a finger, 9 times the code-0 capacitance at ff_cold, the
* corner of the largest varactor capacitance. At 270 fF a finger the DAC took
* 52 ns to settle into it at ss_hot, against 40 ns (dac bench).
XCb  vtune  vss    cap_cmim  w={sqrt(fingers*120e-12)} l={sqrt(fingers*120e-12)}

.ends varactor
