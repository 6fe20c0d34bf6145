* niscal attenuator step at the detector
* ==============================================================================
* attenuator_step.sp  Detector step from the attenuator, tone on
* ==============================================================================

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

* ------------------------------------------------------------------------------
* Top and mixer load
* ------------------------------------------------------------------------------
Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0

* ------------------------------------------------------------------------------
* Tone and logic pins
* ------------------------------------------------------------------------------
* -30 dBm available
Vtone emf  0    sin(0 20m 2.44e9)
Rs    emf  rfin 50

* Code 18, detector on, hold and prev tracking
Vc0   lc0  0    0
Vc1   lc1  0    {vdd}
Vc2   lc2  0    0
Vc3   lc3  0    0
Vc4   lc4  0    {vdd}
Ven   len  0    {vdd}
Vtr   ltr  0    {vdd}
Vsa   lsa  0    {vdd}
Vck   lck  0    0
Vsw   lsw  0    0

* Attenuator off, on and off, 80 ns each. The first state is 80 ns longer,
* because the detector rises from its idle level with a time constant near
* 15 ns and is 0.3 mV short of its level at 80 ns.
Vat   latt 0    pwl(0 0 160n 0 160.05n {vdd} 240n {vdd} 240.05n 0)
Vaz   laz  0    {vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
save v(latt) v(xtop.hold)
tran 10p 320n 0 10p
wrdata step.txt v(latt) v(xtop.hold)
.endc

.end
