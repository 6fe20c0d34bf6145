* niscal model comparison, whole circuit
* ==============================================================================
* model_circuit.sp  Whole-circuit gain and S11 over the 32 codes
* ==============================================================================
* model_bench.py fills in the placeholders and runs the copy in its run folder.

.include @{header}
.include @{netlist}

.include @{root}/circuits/inductor_q10.sp
.include @{root}/circuits/niscal.sp

* ------------------------------------------------------------------------------
* Top and mixer load
* ------------------------------------------------------------------------------
Xtop   rfin out iref lc0 lc1 lc2 lc3 lc4 len ltr lsa lck lsw latt laz better vdd 0 niscal
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{iref}
Cmix   out  vdd  200f
Rmix   out  vdd  2k noisy=0

* ------------------------------------------------------------------------------
* Source and logic pins
* ------------------------------------------------------------------------------
* Rs is noiseless and its 290 K noise is added in nf, because ngspice gives a
* resistor with temp=16.85 a noise temperature of 317 K at every corner.
Vs     emf  0    dc 0 ac 1
Rs     emf  rfin 50 noisy=0

Vc0    lc0  0    0
Vc1    lc1  0    0
Vc2    lc2  0    0
Vc3    lc3  0    0
Vc4    lc4  0    0
* track and sample are high so that hold and prev are driven at every code
Ven    len  0    0
Vtr    ltr  0    @{vdd}
Vsa    lsa  0    @{vdd}
Vck    lck  0    0
Vsw    lsw  0    0
Vat    latt  0    0
Vaz    laz  0    @{vdd}

.options sparse

* ------------------------------------------------------------------------------
* Code sweep, noise at the middle code
* ------------------------------------------------------------------------------
.control
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = @{vdd}*(rest - 2*floor(rest/2))
    alter vc{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  ac lin 9 2.4e9 2.48e9
  let zin  = v(rfin)/(-i(vs))
  let s11  = db((zin - 50)/(zin + 50))
  let gain = db(v(out)[4])
  echo "gain $&code $&gain"
  let point = 0
  while point < 9
    let value = s11[point]
    echo "s11 $&code $&point $&value"
    let point = point + 1
  end

  if code = @{noise_code}
    noise v(out) vs lin 1 2.44e9 2.44e9
    let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
    echo "nf $&code $&nf"
  end
  let code = code + 1
end
.endc

.end
