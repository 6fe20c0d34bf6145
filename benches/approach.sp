* niscal approach: hold at the strobe reached from 4 codes below and above
* ==============================================================================
* approach.sp  Code reached from below and above, tone on
* ==============================================================================
* The code steps 16, 20, 24, 20 every four clocks with the probe timing of the
* search: track high for two clocks from the code step, and the strobe at the
* edge where track falls. Hold is read late in the two strobes of code 20,
* after the gate bias, the DAC and the detector have settled from opposite
* sides.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

.param period = 31.25n

Xtop  rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal
Vdd   vdd  0    {vdd}
Iref  vdd  iref 88u
Cmix  out  vdd  200f
Rmix  out  vdd  2k noisy=0
Vtone emf  0    sin(0 20m 2.44e9)
Rs    emf  rfin 50

* Code: 16, 20, 24, 20 from 0, 4, 8 and 12 clocks
Vc0   lc0  0    0
Vc1   lc1  0    0
Vc2   lc2  0    pwl(0 0 {4*period} 0 {4*period+50p} {vdd} {8*period} {vdd} {8*period+50p} 0
+                   {12*period} 0 {12*period+50p} {vdd})
Vc3   lc3  0    pwl(0 0 {8*period} 0 {8*period+50p} {vdd} {12*period} {vdd} {12*period+50p} 0)
Vc4   lc4  0    {vdd}

* Detector on, track two clocks of four, strobe at two. az is high for the
* operating point only, which ties the comparator's offset stores; left
* floating, they stopped the operating point at ss_cold.
Ven   len  0    {vdd}
Vtr   ltr  0    pulse(0 {vdd} 0 50p 50p {2*period-50p} {4*period})
Vsa   lsa  0    0
Vck   lck  0    pulse(0 {vdd} {2*period} 50p 50p {0.5*period-50p} {4*period})
Vsw   lsw  0    0
Vat   latt  0    0
Vaz   laz  0    pwl(0 {vdd} 1n {vdd} 1.05n 0)

.options method=trap reltol=1e-4 rshunt=1e12
.control
save v(xtop.hold)
tran 10p 500n 0 10p
meas tran below find v(xtop.hold) at=200n
meas tran above find v(xtop.hold) at=450n
let difference = (above - below) * 1000
let magnitude = abs(difference)
echo approach_error_signed_mv = $&difference
echo approach_error_mv = $&magnitude
.endc
.end
