* niscal stability: mu factor of the LNA two-port at every code
* ==============================================================================
* stability.sp  Edwards-Sinsky mu factor from 0.05 to 20 GHz
* ==============================================================================
* Two copies of the top, one driven at each port, give all four S-parameters
* in one AC run. Port 2 is AC coupled at the output, in parallel with the
* mixer model. Every one of the 32 codes is run in turn, so any code that a
* loop can hold is covered. az is high, so that the comparator's offset
* stores are tied to its reference; left floating, they slowed each
* operating point at ss_cold past the bench's time-out.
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
X1   r1 o1 i1 b0 b1 b2 b3 b4 0 vdd vdd 0 0 0 vdd bt1 vdd 0 niscal
I1   vdd i1 88u
Cm1  o1 vdd 200f
Rm1  o1 vdd 2k noisy=0
Vp11 e11 0 dc 0 ac 2
Rp11 e11 r1 50
Vp21 e21 0 dc 0 ac 0
Rp21 e21 q1 50
Cb1  q1 o1 100p
* port 2 driven
X2   r2 o2 i2 b0 b1 b2 b3 b4 0 vdd vdd 0 0 0 vdd bt2 vdd 0 niscal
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
* Code bits, least significant first
* ------------------------------------------------------------------------------
Vb0   b0 0 0
Vb1   b1 0 0
Vb2   b2 0 0
Vb3   b3 0 0
Vb4   b4 0 0
Xmu   b0 b1 b2 b3 b4 r1 q1 r2 q2 vdd mu_code

.control
let supply = @vdd[dc]
let worst = 1e9
let code = 0
while code < 32
  let bit = 0
  let rest = code
  while bit < 5
    let level = 0
    if rest % 2 = 1
      let level = supply
    end
    alter vb$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac dec 40 50e6 20e9
  let s11 = v(r1) - 1
  let s21 = v(q1)
  let s22 = v(q2) - 1
  let s12 = v(r2)
  let delta = s11 * s22 - s12 * s21
  let mu = (1 - mag(s11) ^ 2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
  let least = vecmin(mu)
  echo code $&code in plot $curplot
  echo mu_min_code_$&code = $&least
  if least < const.worst
    let const.worst = least
  end
  destroy $curplot
  let code = code + 1
end
echo mu_min = $&worst
.endc
.end
