* ==============================================================================
* attenuator.sp  Switched output shunt for the landing reference
* ==============================================================================

.subckt attenuator out atten vdd vss

* Switch drive
XIN   atten_b atten   vss  vss sg13_lv_nmos w=0.5u l=0.13u
XIP   atten_b atten   vdd  vdd sg13_lv_pmos w=1u   l=0.13u

* Shunt across R_L
* Off, the switch leaves only its drain capacitance on out, which costs no
* gain. An rppd on out would see that capacitance through its own resistance,
* which is lossy and shrinks the step.
XSA   out     atten_b tap  vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 7 to 13% of the shunt over the corners; a wider channel on out adds a step of its own
XRA   tap     mid     vss  rppd w=2u l=42.6u b=0                $ 5.6 kOhm of R_L's material for 0.30 dB at tt; 2 um keeps a width offset's share small
XCB   mid     vdd     cap_cmim w=18.3u l=18.3u                  $ 0.5 pF, 130 ohm at 2.44 GHz; blocks the 10 uA that would lift out and hold by 0.15 mV
XRD   mid     vdd     vss  rppd w=0.5u l=100u b=0               $ about 55 kOhm, the DC path of tap and mid; across C_b it costs nothing at RF

.ends attenuator
