* ==============================================================================
* comparator.sp  StrongARM comparator with input cross switch
* ==============================================================================

.subckt comparator inp inn clk swap outp vdd vss

* ------------------------------------------------------------------------------
* Input cross switch
* ------------------------------------------------------------------------------

* swap crosses the inputs so that each pair is strobed in both orders and the
* offset falls out of the decision. It must change only while clk is low: with
* the pair inverted its 1 pF of gate would carry most of the difference across.
* At the strobe the input pair's kick flows through the switch, so the
* switch's own mismatch is an offset that differs between the two orders and
* does not cancel. 16 um gates keep it small: over 30 seeds at tt the straight
* and crossed offsets differ by 0.60 mV sigma, against 2.49 mV with 2 um and
* 1.24 mV with 8 um gates (comparator bench run in both orders, design notes).
* The nMOS is long, where its threshold is lower, so that it conducts at the
* 0.53 V held at ss_cold.

* Break before make as swap rises: an inverter chain turns the straight gates
* off before the crossed ones on, since both nMOS on at once would join inp to
* inn and share hold with prev (at ss_cold, where the nMOS conduct). The
* straight pMOS opens on swap itself, the straight nMOS one inverter later,
* the crossed nMOS after two and the crossed pMOS after three. As swap falls
* the paths overlap, but then the next probe drives hold and prev again. Each
* inverter drives about 150 fF of switch gate in 0.2 ns.
XW1N  sw1_b   swap   vss   vss sg13_lv_nmos w=2u   l=0.13u
XW1P  sw1_b   swap   vdd   vdd sg13_lv_pmos w=4u   l=0.13u
XW2N  sw2     sw1_b  vss   vss sg13_lv_nmos w=2u   l=0.13u
XW2P  sw2     sw1_b  vdd   vdd sg13_lv_pmos w=4u   l=0.13u
XW3N  sw2_b   sw2    vss   vss sg13_lv_nmos w=1u   l=0.13u
XW3P  sw2_b   sw2    vdd   vdd sg13_lv_pmos w=2u   l=0.13u

XSPN  inp     sw1_b  gp    vss sg13_lv_nmos w=16u  l=1u
XSPP  inp     swap   gp    vdd sg13_lv_pmos w=16u  l=0.13u
XSNN  inn     sw1_b  gn    vss sg13_lv_nmos w=16u  l=1u
XSNP  inn     swap   gn    vdd sg13_lv_pmos w=16u  l=0.13u
XCPN  inp     sw2    gn    vss sg13_lv_nmos w=16u  l=1u
XCPP  inp     sw2_b  gn    vdd sg13_lv_pmos w=16u  l=0.13u
XCNN  inn     sw2    gp    vss sg13_lv_nmos w=16u  l=1u
XCNP  inn     sw2_b  gp    vdd sg13_lv_pmos w=16u  l=0.13u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The tail is kept weak so that the input pair stays near weak inversion,
* where its gain over the latch mismatch is highest, yet decides in 4 ns at
* 0.5 V and ss_cold.
XMT   tail  clk   vss   vss sg13_lv_nmos w=2u   l=0.5u

* 64 um^2 per input device gives 0.5 mV of threshold sigma each (3.9 mV um).
XMIP  xp    gp    tail  vss sg13_lv_nmos w=64u  l=1u   ng=16
XMIN  xn    gn    tail  vss sg13_lv_nmos w=64u  l=1u   ng=16

* Cross-coupled pairs at 8 um^2. They still add about 0.9 mV of offset,
* since the input phase gains only about 2.5 before they engage.
XMNP  ap    an    xp    vss sg13_lv_nmos w=16u  l=0.5u ng=4
XMNN  an    ap    xn    vss sg13_lv_nmos w=16u  l=0.5u ng=4
XMPP  ap    an    vdd   vdd sg13_lv_pmos w=16u  l=0.5u ng=4
XMPN  an    ap    vdd   vdd sg13_lv_pmos w=16u  l=0.5u ng=4

* Reset. The tail is pulled to vdd as well: a floating tail creeps up between
* strobes, and the creep moves the charge on the floating input caps.
XRAP  ap    clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRAN  an    clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRXP  xp    clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRXN  xn    clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRT   tail  clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------

* The buffers give ap and an the same load whatever the latch holds; a NAND
* input on them shifted the switching point toward the held state by 7 mV.
XBP1N apb   ap    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XBP1P apb   ap    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XBP2N setb  apb   vss   vss sg13_lv_nmos w=0.5u l=0.13u
XBP2P setb  apb   vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XBN1N anb   an    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XBN1P anb   an    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XBN2N rstb  anb   vss   vss sg13_lv_nmos w=0.5u l=0.13u
XBN2P rstb  anb   vdd   vdd sg13_lv_pmos w=1u   l=0.13u

* outp = nand(setb, outn), outn = nand(rstb, outp)
XSPA  outp  setb  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XSPB  outp  outn  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XSNA  outp  setb  sstk  vss sg13_lv_nmos w=1u   l=0.13u
XSNB  sstk  outn  vss   vss sg13_lv_nmos w=1u   l=0.13u
XRPA  outn  rstb  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRPB  outn  outp  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XRNA  outn  rstb  rstk  vss sg13_lv_nmos w=1u   l=0.13u
XRNB  rstk  outp  vss   vss sg13_lv_nmos w=1u   l=0.13u

.ends comparator
