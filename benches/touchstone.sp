* niscal two-port
* ==============================================================================
* touchstone.sp  Two-port admittances of the LNA at one code
* ==============================================================================
* touchstone.py fills in the placeholders and runs the copy in its run folder.
* Port 1 is rfin, ahead of Lg. Port 2 is the LNA output with the mixer load
* left out, so that a system simulation adds its own mixer.

.include @{header}
.include @{netlist}

.include @{root}/circuits/inductor_q10.sp
.include @{root}/circuits/niscal.sp

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------
Xtop   rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal lg=8n
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{reference}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Port 2 is coupled through 1 F, so that out keeps its bias through Ld.
V1     rfin 0    dc 0 ac 1
V2     p2   0    dc 0 ac 0
Cp2    p2   out  1

* ------------------------------------------------------------------------------
* Logic pins
* ------------------------------------------------------------------------------
Vc0    lc0  0    @{bit0}
Vc1    lc1  0    @{bit1}
Vc2    lc2  0    @{bit2}
Vc3    lc3  0    @{bit3}
Vc4    lc4  0    @{bit4}
* Detector off, as after calibration; track and sample high so that hold and
* prev are driven.
Ven    len  0    0
Vtr    ltr  0    @{vdd}
Vsa    lsa  0    @{vdd}
Vck    lck  0    0
Vsw    lsw  0    0
Vat    latt  0    0
Vaz    laz  0    @{vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.options sparse rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
ac lin 401 1e9 5e9
let y11 = -i(v1)
let y21 = -i(v2)
wrdata port1.txt real(y11) imag(y11) real(y21) imag(y21)
alter v1 ac = 0
alter v2 ac = 1
ac lin 401 1e9 5e9
let y12 = -i(v1)
let y22 = -i(v2)
wrdata port2.txt real(y12) imag(y12) real(y22) imag(y22)
.endc

.end
