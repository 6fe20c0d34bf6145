* ==============================================================================
* comparator.sp  Auto-zeroed preamplifier, StrongARM latch and cross switch
* ==============================================================================

.subckt comparator inp inn clk swap az outp vdd vss

* ------------------------------------------------------------------------------
* Bias and latch reference
* ------------------------------------------------------------------------------

* About 8 uA. The preamplifier's load drop is a resistor ratio times
* (vdd - vbn), so it tracks the corners and stays clear of the input pair's
* saturation at ff_cold, where the held level is 0.95 V.
XRB1  vdd   vref  vss   rppd  w=0.5u l=110u b=0             $ about 56 kOhm
XRB2  vref  vbn   vss   rppd  w=0.5u l=78u  b=0             $ vref 0.3 V above vbn
XMB   vbn   vbn   vss   vss sg13_lv_nmos w=2u    l=1u       $ the tails mirror it 1:3.5

* ------------------------------------------------------------------------------
* Auto-zero timing
* ------------------------------------------------------------------------------

* As az falls the offset stores open one inverter before the preamplifier's
* inputs are parted, so that the stored offset never holds hold less prev.
XAZ1N azb   az    vss   vss sg13_lv_nmos w=0.5u  l=0.13u    $ minimum inverters,
XAZ1P azb   az    vdd   vdd sg13_lv_pmos w=1u    l=0.13u    $ under 20 fF each
XAZ2N azd   azb   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XAZ2P azd   azb   vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XAZ3N azdb  azd   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XAZ3P azdb  azd   vdd   vdd sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Swap timing, break before make
* ------------------------------------------------------------------------------

* The straight pMOS opens on swap itself, the straight nMOS one inverter
* later, the crossed nMOS after two and the crossed pMOS after three.
XW1N  sw1_b swap  vss   vss sg13_lv_nmos w=0.5u  l=0.13u    $ switch gates are
XW1P  sw1_b swap  vdd   vdd sg13_lv_pmos w=1u    l=0.13u    $ a few fF only
XW2N  sw2   sw1_b vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XW2P  sw2   sw1_b vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XW3N  sw2_b sw2   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XW3P  sw2_b sw2   vdd   vdd sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Strobe delay
* ------------------------------------------------------------------------------

* The latch fires about 5 ns after clk. Hold freezes at the straight strobe's
* own edge and kicks by 2 to 3 mV, and the delay lets the preamplifier settle
* on the frozen pair, so that both strobes compare the same difference.
XD1N  ck1   clk   vss   vss sg13_lv_nmos w=0.5u  l=0.13u    $ drives the RC only
XD1P  ck1   clk   vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XRD   ck1   ckr   vss   rppd  w=0.5u l=120u b=0             $ about 60 kOhm
XCD   ckr   vss   cap_cmim w=8u l=8u                         $ about 0.1 pF, RC 6 ns
XD2N  ck2   ckr   vss   vss sg13_lv_nmos w=0.5u  l=0.13u    $ squares the slow ramp
XD2P  ck2   ckr   vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XD3N  ck3   ck2   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XD3P  ck3   ck2   vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XD4N  clkd  ck3   vss   vss sg13_lv_nmos w=1u    l=0.13u    $ drives 0.1 pF of
XD4P  clkd  ck3   vdd   vdd sg13_lv_pmos w=2u    l=0.13u    $ tail and reset gates

* ------------------------------------------------------------------------------
* Input cross switch and input equalizer
* ------------------------------------------------------------------------------

* swap is placed ahead of the auto-zeroed preamplifier, so the stored offset
* cancels in both orders. The switches carry no current at the strobe, so
* they are small to keep their charge off the floating hold and prev. The
* nMOS is long, where its threshold is lower, to conduct at 0.5 V (ss_cold).
XSPN  inp   sw1_b gp    vss sg13_lv_nmos w=1u    l=0.5u
XSPP  inp   swap  gp    vdd sg13_lv_pmos w=1u    l=0.13u
XSNN  inn   sw1_b gn    vss sg13_lv_nmos w=1u    l=0.5u
XSNP  inn   swap  gn    vdd sg13_lv_pmos w=1u    l=0.13u
XCPN  inp   sw2   gn    vss sg13_lv_nmos w=1u    l=0.5u
XCPP  inp   sw2_b gn    vdd sg13_lv_pmos w=1u    l=0.13u
XCNN  inn   sw2   gp    vss sg13_lv_nmos w=1u    l=0.5u
XCNP  inn   sw2_b gp    vdd sg13_lv_pmos w=1u    l=0.13u

* The equalizer shorts the preamplifier's inputs while az is high. It is
* several times stronger than the switches, so the offset is stored with no
* input difference, whatever hold, prev and swap do at the edge. Its charge
* splits evenly onto hold and prev as it opens.
XEQN  gp    azd   gn    vss sg13_lv_nmos w=4u    l=0.5u
XEQP  gp    azdb  gn    vdd sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Preamplifier, two resistor-loaded stages
* ------------------------------------------------------------------------------

* Each stage gains about 4 at tt (18 in all, 25 at ss_cold) with a load
* time constant near 1 ns. The first pair's gate shares charge with hold and
* prev at the swap (0.75 of the difference remains), which limits its size.
XPT   ptail vbn   vss   vss sg13_lv_nmos w=7u    l=1u       $ about 40 uA
XPA   m1p   gp    ptail vss sg13_lv_nmos w=16u   l=0.5u ng=4  $ near weak inversion, the
XPB   m1n   gn    ptail vss sg13_lv_nmos w=16u   l=0.5u ng=4  $ tail keeps 0.25 V at ss_cold
XRLP  vdd   m1p   vss   rppd  w=0.5u l=30u b=0              $ about 15 kOhm
XRLN  vdd   m1n   vss   rppd  w=0.5u l=30u b=0

XQT   qtail vbn   vss   vss sg13_lv_nmos w=7u    l=1u       $ about 40 uA
XQA   m2p   h1p   qtail vss sg13_lv_nmos w=16u   l=0.5u ng=4  $ same as the first pair
XQB   m2n   h1n   qtail vss sg13_lv_nmos w=16u   l=0.5u ng=4
XRQP  vdd   m2p   vss   rppd  w=0.5u l=30u b=0              $ about 15 kOhm
XRQN  vdd   m2n   vss   rppd  w=0.5u l=30u b=0

* ------------------------------------------------------------------------------
* Offset store, one after each stage
* ------------------------------------------------------------------------------

* Each stage's output offset is stored on its own caps, so that both outputs
* of the second stage sit at the same level. A single store after both
* stages would leave m2p and m2n apart by the first stage's amplified offset
* (up to about 120 mV), and the latch's common-mode kick would turn the
* difference in their junction capacitance into about 1 mV of input offset.
*
* 0.39 pF against about 60 fF of gate keeps 0.9 of the swing. The bottom
* plates belong on m1p, m1n, m2p and m2n, which are driven.
XC1P  h1p   m1p   cap_cmim w=16u l=16u
XC1N  h1n   m1n   cap_cmim w=16u l=16u
XCCP  lp    m2p   cap_cmim w=16u l=16u
XCCN  ln    m2n   cap_cmim w=16u l=16u

* Released first as az falls. The equalizers settle the differences within a
* clock and the reference switches the common mode.
XH1PN h1p   az    vref  vss sg13_lv_nmos w=0.5u  l=0.13u    $ small for little
XH1PP h1p   azb   vref  vdd sg13_lv_pmos w=0.5u  l=0.13u    $ injected charge
XH1NN h1n   az    vref  vss sg13_lv_nmos w=0.5u  l=0.13u
XH1NP h1n   azb   vref  vdd sg13_lv_pmos w=0.5u  l=0.13u
XH1EN h1p   az    h1n   vss sg13_lv_nmos w=1u    l=0.13u
XH1EP h1p   azb   h1n   vdd sg13_lv_pmos w=1u    l=0.13u

XZPN  lp    az    vref  vss sg13_lv_nmos w=0.5u  l=0.13u
XZPP  lp    azb   vref  vdd sg13_lv_pmos w=0.5u  l=0.13u
XZNN  ln    az    vref  vss sg13_lv_nmos w=0.5u  l=0.13u
XZNP  ln    azb   vref  vdd sg13_lv_pmos w=0.5u  l=0.13u
XZEN  lp    az    ln    vss sg13_lv_nmos w=1u    l=0.13u
XZEP  lp    azb   ln    vdd sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The weak tail keeps the input pair near weak inversion, where its gain over
* the cross-coupled pairs is highest. The latch offset is about 2.5 mV sigma
* and is divided by the preamplifier's gain.
XMT   tail  clkd  vss   vss sg13_lv_nmos w=2u    l=0.5u
XMIP  xp    lp    tail  vss sg13_lv_nmos w=16u   l=0.5u ng=4  $ 8 um^2, 1.4 mV sigma
XMIN  xn    ln    tail  vss sg13_lv_nmos w=16u   l=0.5u ng=4
XMNP  ap    an    xp    vss sg13_lv_nmos w=8u    l=0.5u ng=2  $ 4 um^2, divided by
XMNN  an    ap    xn    vss sg13_lv_nmos w=8u    l=0.5u ng=2  $ the input phase gain
XMPP  ap    an    vdd   vdd sg13_lv_pmos w=8u    l=0.5u ng=2
XMPN  an    ap    vdd   vdd sg13_lv_pmos w=8u    l=0.5u ng=2

* Reset. The tail is pulled to vdd as well, so that the floating latch inputs
* return to the same charge after every strobe. At minimum size the reset
* devices' mismatch set most of the latch offset.
XRAP  ap    clkd  vdd   vdd sg13_lv_pmos w=4u    l=0.5u
XRAN  an    clkd  vdd   vdd sg13_lv_pmos w=4u    l=0.5u
XRXP  xp    clkd  vdd   vdd sg13_lv_pmos w=4u    l=0.5u
XRXN  xn    clkd  vdd   vdd sg13_lv_pmos w=4u    l=0.5u
XRT   tail  clkd  vdd   vdd sg13_lv_pmos w=4u    l=0.5u

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------

* The buffers give ap and an the same load whatever the latch holds; a NAND
* input on them shifted the switching point toward the held state by 7 mV.
XBP1N apb   ap    vss   vss sg13_lv_nmos w=0.5u  l=0.13u    $ minimum, digital
XBP1P apb   ap    vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XBP2N setb  apb   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XBP2P setb  apb   vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XBN1N anb   an    vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XBN1P anb   an    vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XBN2N rstb  anb   vss   vss sg13_lv_nmos w=0.5u  l=0.13u
XBN2P rstb  anb   vdd   vdd sg13_lv_pmos w=1u    l=0.13u

* outp = nand(setb, outn), outn = nand(rstb, outp)
XSPA  outp  setb  vdd   vdd sg13_lv_pmos w=1u    l=0.13u    $ drives the output
XSPB  outp  outn  vdd   vdd sg13_lv_pmos w=1u    l=0.13u    $ buffer only
XSNA  outp  setb  sstk  vss sg13_lv_nmos w=1u    l=0.13u
XSNB  sstk  outn  vss   vss sg13_lv_nmos w=1u    l=0.13u
XRPA  outn  rstb  vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XRPB  outn  outp  vdd   vdd sg13_lv_pmos w=1u    l=0.13u
XRNA  outn  rstb  rstk  vss sg13_lv_nmos w=1u    l=0.13u
XRNB  rstk  outp  vss   vss sg13_lv_nmos w=1u    l=0.13u

.ends comparator
