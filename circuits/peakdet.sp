* ==============================================================================
* peakdet.sp  Source-follower peak detector with hold and previous caps
* ==============================================================================

.subckt peakdet in en track sample hold prev det_bias vdd vss

* ------------------------------------------------------------------------------
* Follower and load
* ------------------------------------------------------------------------------

* Follower at L = 0.35u, clear of the threshold rise at minimum length, so
* that hold stays above 0.53 V at ss_cold. Width is set by the 20 fF budget.
XMF   vdd      in       fol      vss sg13_lv_nmos w=8u  l=0.35u ng=4

* Load mirrors the bias diode 1:1 (10 uA). More current settles faster but
* lowers the level and the gain at small amplitudes.
XML   fol      det_bias load     vss sg13_lv_nmos w=1u  l=1u
XMEN  load     en       vss      vss sg13_lv_nmos w=2u  l=0.13u

* Peak-holding cap, drooping 7 mV in one RF period at 10 uA.
XCF   fol      vss      cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------

XITN  track_b  track    vss      vss sg13_lv_nmos w=0.5u l=0.13u
XITP  track_b  track    vdd      vdd sg13_lv_pmos w=1u   l=0.13u
XISN  sample_b sample   vss      vss sg13_lv_nmos w=0.5u l=0.13u
XISP  sample_b sample   vdd      vdd sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Track and sample paths, identical so that their charge is common mode
* ------------------------------------------------------------------------------

* The rppd and the switch filter the follower ripple into the held cap.
*
* The switches are small because their channel charge, mismatched from device
* to device, is what makes hold and prev differ when they freeze on the same
* code: the nMOS's gate area sets most of it even at tt, where the nMOS is
* nearly off. Over the eight seeds of the copy bench at tt the same-code
* difference read 0.32 mV at worst with switches of 8 um (nMOS l = 1 um) and
* 0.11 mV with 2 um, and 0.064 mV over seven seeds with these switches and
* rppds (design notes). The nMOS of 1 um at l = 0.5 um still conducts at
* 0.5 V at ss_cold, and the 4 um pMOS carries ss_cold's and ff's levels, so
* that hold re-tracks within a probe (copy_error 0.05 mV at ss_cold; 0.37 mV
* with a 1 um pMOS).
*
* The rppd is 8 um (about 2 kOhm). With 16 um and these switches hold lagged
* the detector's slow tail, so a code reached from above read 0.103 mV above
* the same code reached from below (approach bench, against 0.1 mV); 8 um
* gives 0.089 mV.
XRT   fol      track_r  vss      rppd     w=1u l=8u b=0
XTN   track_r  track    hold     vss sg13_lv_nmos w=1u l=0.5u
XTP   track_r  track_b  hold     vdd sg13_lv_pmos w=4u l=0.13u ng=4
XCH   hold     vss      cap_cmim w=20u l=20u

XRS   fol      sample_r vss      rppd     w=1u l=8u b=0
XSN   sample_r sample   prev     vss sg13_lv_nmos w=1u l=0.5u
XSP   sample_r sample_b prev     vdd sg13_lv_pmos w=4u l=0.13u ng=4
XCP   prev     vss      cap_cmim w=20u l=20u

.ends peakdet
