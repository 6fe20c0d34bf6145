* niscal attenuator small signal
* ==============================================================================
* attenuator.sp  Output step of the landing reference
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
* Source and logic pins
* ------------------------------------------------------------------------------
Vs    emf  0    dc 0 ac 1
Rs    emf  rfin 50

* Track and sample are high, so that hold and prev are driven
Vc0   lc0  0    0
Vc1   lc1  0    0
Vc2   lc2  0    0
Vc3   lc3  0    0
Vc4   lc4  0    0
Ven   len  0    0
Vtr   ltr  0    {vdd}
Vsa   lsa  0    {vdd}
Vck   lck  0    0
Vsw   lsw  0    0
Vat   latt 0    0
Vaz   laz  0    {vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
let level = @vdd[dc]
set supply = "$&level"
set lowest  = 1e3
set highest = -1e3

* Step at each code
foreach code 0 10 18 31
    let level = $supply * (floor($code / 1) - 2 * floor($code / 2))
    alter vc0 dc = $&level
    let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
    alter vc1 dc = $&level
    let level = $supply * (floor($code / 4) - 2 * floor($code / 8))
    alter vc2 dc = $&level
    let level = $supply * (floor($code / 8) - 2 * floor($code / 16))
    alter vc3 dc = $&level
    let level = $supply * (floor($code / 16) - 2 * floor($code / 32))
    alter vc4 dc = $&level

    * A failed ac leaves the last plot current, so the old plots go first
    * and a failure leaves no vector to read.
    alter vat dc = 0
    destroy all
    ac lin 1 2.44e9 2.44e9
    let gain = vdb(out)
    set gain_off = "$&gain"
    set plot_off = "$curplot"

    alter vat dc = $supply
    destroy all
    ac lin 1 2.44e9 2.44e9
    let step = $gain_off - vdb(out)
    echo code $code off $plot_off $gain_off dB on $curplot $&step dB down
    if step < $lowest
        set lowest = "$&step"
    end
    if step > $highest
        set highest = "$&step"
    end
    if $code eq 18
        set central = "$&step"

        * Scaling m down to 1e-9 takes the rppd and the switch off out with
        * their capacitance and keeps every other device's mismatch draw. The
        * names are the schematic's, so a drawn attenuator stops the run here.
        alter @n.xtop.xatt.xra.nr1[m] = 1e-9
        alter @n.xtop.xatt.xsa.nsg13_lv_pmos[m] = 1e-9
        alter vat dc = 0
        destroy all
        ac lin 1 2.44e9 2.44e9
        let loss = $gain_off - vdb(out)
        set idle_loss = "$&loss"
        echo code $code without shunt $curplot off less without $&loss dB
        alter @n.xtop.xatt.xra.nr1[m] = 1
        alter @n.xtop.xatt.xsa.nsg13_lv_pmos[m] = 1
    end
end

echo atten_db = $central
echo atten_db_min = $lowest
echo atten_db_max = $highest
echo gain_off_loss_db = $idle_loss
.endc

.end
