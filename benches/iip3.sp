* niscal IIP3: two tones of -35 dBm at 2.440 and 2.445 GHz
* ==============================================================================
* iip3.sp  Two-tone transient at the typical calibrated code
* ==============================================================================
* The code is the one that the closed loop holds at tt. Both tones are whole
* numbers of cycles in the 400 ns window that iip3_post.py reads.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

.param code = 18

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0

* Tones: 11.25 mV EMF each is -35 dBm available from 50 ohm
Vt1   e1   0    sin(0 11.25m 2.440e9)
Vt2   e2   e1   sin(0 11.25m 2.445e9)
Rs    e2   rfin 50

Vc0   lc0  0    {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vc1   lc1  0    {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2   lc2  0    {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3   lc3  0    {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4   lc4  0    {vdd * (floor(code / 16) - 2 * floor(code / 32))}
* track and sample are high so that hold and prev are driven: with both low
* they float, and the operating point failed on the extracted core.
Ven   len  0    0
Vtr   ltr  0    {vdd}
Vsa   lsa  0    {vdd}
Vck   lck  0    0
Vsw   lsw  0    0
Vat   latt  0    0
Vaz   laz  0    {vdd}

.options method=gear reltol=1e-5
.control
set wr_singlescale
save v(out)
tran 10p 600n 0 10p
wrdata iip3.txt v(out)
.endc
.end
