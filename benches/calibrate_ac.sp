* niscal small signal
* ==============================================================================
* calibrate_ac.sp  Noise at the calibrated code and the 32-code sweep
* ==============================================================================
* calibrate.py fills in the placeholders and runs the copy in its run folder.
* S11 and gain at the calibrated code are taken from the sweep.

.include @{header}
.include @{netlist}

.include @{root}/circuits/inductor_q10.sp
.include @{root}/circuits/niscal.sp

* ------------------------------------------------------------------------------
* Top and mixer load
* ------------------------------------------------------------------------------
Xtop   rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal lg=@{lg}
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{reference}
Cmix   out  vdd  200f
Rmix   out  vdd  2k noisy=0

* ------------------------------------------------------------------------------
* Source and logic pins
* ------------------------------------------------------------------------------
* Rs is noiseless and its 290 K noise is added in nf, because ngspice gives a
* resistor with temp=16.85 a noise temperature of 317 K at every corner.
Vs     emf  0    dc 0 ac 1
Rs     emf  rfin 50 noisy=0

Vc0    lc0  0    @{bit0}
Vc1    lc1  0    @{bit1}
Vc2    lc2  0    @{bit2}
Vc3    lc3  0    @{bit3}
Vc4    lc4  0    @{bit4}
* track and sample are high, so that hold and prev are driven and every code
* has an operating point: with both low they float, and at Lg 6.8 nH code 15
* found none (gmin and source stepping failed).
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
op
print @n.xtop.xbias.xm1r.nsg13_lv_nmos[delvto]
print @n.xtop.xcmp.xmip.nsg13_lv_nmos[delvto]
print @n.xtop.xcmp.xmin.nsg13_lv_nmos[delvto]
print @n.xtop.xdac.xsb4.nsg13_lv_nmos[delvto]

noise v(out) vs lin 1 2.44e9 2.44e9
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo nf_db = $&nf

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let level = @{vdd} * (floor($code / 1) - 2 * floor($code / 2))
    alter vc0 dc = $&level
    let level = @{vdd} * (floor($code / 2) - 2 * floor($code / 4))
    alter vc1 dc = $&level
    let level = @{vdd} * (floor($code / 4) - 2 * floor($code / 8))
    alter vc2 dc = $&level
    let level = @{vdd} * (floor($code / 8) - 2 * floor($code / 16))
    alter vc3 dc = $&level
    let level = @{vdd} * (floor($code / 16) - 2 * floor($code / 32))
    alter vc4 dc = $&level

    * A failed ac leaves the last plot current, so the old plots go first
    * and a failure leaves no vector to print.
    destroy all
    ac lin 9 2.4e9 2.48e9
    let zin = v(rfin) / (-i(vs))
    let s11 = db((zin - 50) / (zin + 50))
    let s11max = vecmax(s11)
    let gain = db(v(out)[4])
    echo sweep $code $&gain $&s11max
end
.endc

.end
