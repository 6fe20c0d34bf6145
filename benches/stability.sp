* niscal stability: mu factor of the LNA two-port at seven codes
* ==============================================================================
* stability.sp  Edwards-Sinsky mu factor from 0.05 to 20 GHz
* ==============================================================================
* Each code has two copies of the top, one driven at each port, so that one AC
* run gives all four S-parameters. Port 2 is AC coupled at the output, in
* parallel with the mixer model. The codes are the two ends of the range, the
* mid-range code (16, the top bit alone), and the codes that closed loops held
* at a corner or under a mismatch seed in the runs of 2026-12-23 (13, 15, 18,
* 20).
* track and sample are high and the detector is off, as in calibrate_ac.sp, so
* that hold and prev are driven and the operating point needs no transient
* fallback.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* One code: both copies with their ports
* ------------------------------------------------------------------------------
.subckt mu_code b0 b1 b2 b3 b4 r1 q1 r2 q2 vdd
* port 1 driven
X1   r1 o1 i1 b0 b1 b2 b3 b4 0 vdd vdd 0 0 bt1 vdd 0 niscal
I1   vdd i1 88u
Cm1  o1 vdd 200f
Rm1  o1 vdd 2k noisy=0
Vp11 e11 0 dc 0 ac 2
Rp11 e11 r1 50
Vp21 e21 0 dc 0 ac 0
Rp21 e21 q1 50
Cb1  q1 o1 100p
* port 2 driven
X2   r2 o2 i2 b0 b1 b2 b3 b4 0 vdd vdd 0 0 bt2 vdd 0 niscal
I2   vdd i2 88u
Cm2  o2 vdd 200f
Rm2  o2 vdd 2k noisy=0
Vp12 e12 0 dc 0 ac 0
Rp12 e12 r2 50
Vp22 e22 0 dc 0 ac 2
Rp22 e22 q2 50
Cb2  q2 o2 100p
.ends

* ------------------------------------------------------------------------------
* Codes, bits least significant first
* ------------------------------------------------------------------------------
Xc0   0 0 0 0 0 r1_0 q1_0 r2_0 q2_0 vdd mu_code
Xc13  vdd 0 vdd vdd 0 r1_13 q1_13 r2_13 q2_13 vdd mu_code
Xc15  vdd vdd vdd vdd 0 r1_15 q1_15 r2_15 q2_15 vdd mu_code
Xc16  0 0 0 0 vdd r1_16 q1_16 r2_16 q2_16 vdd mu_code
Xc18  0 vdd 0 0 vdd r1_18 q1_18 r2_18 q2_18 vdd mu_code
Xc20  0 0 vdd 0 vdd r1_20 q1_20 r2_20 q2_20 vdd mu_code
Xc31  vdd vdd vdd vdd vdd r1_31 q1_31 r2_31 q2_31 vdd mu_code

.control
ac dec 40 50e6 20e9
let worst = 1e9
foreach code 0 13 15 16 18 20 31
  let s11 = v(r1_$code) - 1
  let s21 = v(q1_$code)
  let s22 = v(q2_$code) - 1
  let s12 = v(r2_$code)
  let delta = s11 * s22 - s12 * s21
  let mu = (1 - mag(s11) ^ 2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
  let least = vecmin(mu)
  echo mu_min_code_$code = $&least
  if least < worst
    let worst = least
  end
end
echo mu_min = $&worst
.endc
.end
