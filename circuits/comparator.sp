* ==============================================================================
* comparator.sp  StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt comparator inp inn clk outp vdd vss

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The tail is kept weak so that the input pair stays near weak inversion,
* where its gain over the latch mismatch is highest, yet decides in 4 ns at
* 0.5 V and ss_cold.
XMT   tail  clk   vss   vss sg13_lv_nmos w=2u   l=0.5u

* 64 um^2 per input device gives 0.5 mV of threshold sigma each (3.9 mV um).
XMIP  xp    inp   tail  vss sg13_lv_nmos w=64u  l=1u   ng=16
XMIN  xn    inn   tail  vss sg13_lv_nmos w=64u  l=1u   ng=16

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
