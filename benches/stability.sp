* niscal stability: mu factor of the LNA two-port at codes 0, 16 and 31
* ==============================================================================
* stability.sp  Edwards-Sinsky mu factor from 0.05 to 20 GHz
* ==============================================================================
* Each code has two copies of the top, one driven at each port, so that one AC
* run gives all four S-parameters. The detector and logic pins are held low.
* Port 2 is AC coupled at the output, in parallel with the mixer model.

.include circuits/inductor_q10.sp
.include circuits/niscal.sp

Vdd vdd 0 {vdd}

* code 0, port 1 driven
Xc0p1  rc0p1 oc0p1 ic0p1 bc0p1_0 bc0p1_1 bc0p1_2 bc0p1_3 bc0p1_4 0 0 0 0 0 btc0p1 vdd 0 niscal
Ic0p1  vdd ic0p1 88u
Cmc0p1 oc0p1 vdd 200f
Rmc0p1 oc0p1 vdd 2k noisy=0
V1c0p1 e1c0p1 0 dc 0 ac 2
R1c0p1 e1c0p1 rc0p1 50
V2c0p1 e2c0p1 0 dc 0 ac 0
R2c0p1 e2c0p1 qc0p1 50
Cbc0p1 qc0p1 oc0p1 100p
Vbc0p1_0 bc0p1_0 0 0
Vbc0p1_1 bc0p1_1 0 0
Vbc0p1_2 bc0p1_2 0 0
Vbc0p1_3 bc0p1_3 0 0
Vbc0p1_4 bc0p1_4 0 0
* code 0, port 2 driven
Xc0p2  rc0p2 oc0p2 ic0p2 bc0p2_0 bc0p2_1 bc0p2_2 bc0p2_3 bc0p2_4 0 0 0 0 0 btc0p2 vdd 0 niscal
Ic0p2  vdd ic0p2 88u
Cmc0p2 oc0p2 vdd 200f
Rmc0p2 oc0p2 vdd 2k noisy=0
V1c0p2 e1c0p2 0 dc 0 ac 0
R1c0p2 e1c0p2 rc0p2 50
V2c0p2 e2c0p2 0 dc 0 ac 2
R2c0p2 e2c0p2 qc0p2 50
Cbc0p2 qc0p2 oc0p2 100p
Vbc0p2_0 bc0p2_0 0 0
Vbc0p2_1 bc0p2_1 0 0
Vbc0p2_2 bc0p2_2 0 0
Vbc0p2_3 bc0p2_3 0 0
Vbc0p2_4 bc0p2_4 0 0
* code 16, port 1 driven
Xc16p1  rc16p1 oc16p1 ic16p1 bc16p1_0 bc16p1_1 bc16p1_2 bc16p1_3 bc16p1_4 0 0 0 0 0 btc16p1 vdd 0 niscal
Ic16p1  vdd ic16p1 88u
Cmc16p1 oc16p1 vdd 200f
Rmc16p1 oc16p1 vdd 2k noisy=0
V1c16p1 e1c16p1 0 dc 0 ac 2
R1c16p1 e1c16p1 rc16p1 50
V2c16p1 e2c16p1 0 dc 0 ac 0
R2c16p1 e2c16p1 qc16p1 50
Cbc16p1 qc16p1 oc16p1 100p
Vbc16p1_0 bc16p1_0 0 0
Vbc16p1_1 bc16p1_1 0 0
Vbc16p1_2 bc16p1_2 0 0
Vbc16p1_3 bc16p1_3 0 0
Vbc16p1_4 bc16p1_4 0 {vdd}
* code 16, port 2 driven
Xc16p2  rc16p2 oc16p2 ic16p2 bc16p2_0 bc16p2_1 bc16p2_2 bc16p2_3 bc16p2_4 0 0 0 0 0 btc16p2 vdd 0 niscal
Ic16p2  vdd ic16p2 88u
Cmc16p2 oc16p2 vdd 200f
Rmc16p2 oc16p2 vdd 2k noisy=0
V1c16p2 e1c16p2 0 dc 0 ac 0
R1c16p2 e1c16p2 rc16p2 50
V2c16p2 e2c16p2 0 dc 0 ac 2
R2c16p2 e2c16p2 qc16p2 50
Cbc16p2 qc16p2 oc16p2 100p
Vbc16p2_0 bc16p2_0 0 0
Vbc16p2_1 bc16p2_1 0 0
Vbc16p2_2 bc16p2_2 0 0
Vbc16p2_3 bc16p2_3 0 0
Vbc16p2_4 bc16p2_4 0 {vdd}
* code 31, port 1 driven
Xc31p1  rc31p1 oc31p1 ic31p1 bc31p1_0 bc31p1_1 bc31p1_2 bc31p1_3 bc31p1_4 0 0 0 0 0 btc31p1 vdd 0 niscal
Ic31p1  vdd ic31p1 88u
Cmc31p1 oc31p1 vdd 200f
Rmc31p1 oc31p1 vdd 2k noisy=0
V1c31p1 e1c31p1 0 dc 0 ac 2
R1c31p1 e1c31p1 rc31p1 50
V2c31p1 e2c31p1 0 dc 0 ac 0
R2c31p1 e2c31p1 qc31p1 50
Cbc31p1 qc31p1 oc31p1 100p
Vbc31p1_0 bc31p1_0 0 {vdd}
Vbc31p1_1 bc31p1_1 0 {vdd}
Vbc31p1_2 bc31p1_2 0 {vdd}
Vbc31p1_3 bc31p1_3 0 {vdd}
Vbc31p1_4 bc31p1_4 0 {vdd}
* code 31, port 2 driven
Xc31p2  rc31p2 oc31p2 ic31p2 bc31p2_0 bc31p2_1 bc31p2_2 bc31p2_3 bc31p2_4 0 0 0 0 0 btc31p2 vdd 0 niscal
Ic31p2  vdd ic31p2 88u
Cmc31p2 oc31p2 vdd 200f
Rmc31p2 oc31p2 vdd 2k noisy=0
V1c31p2 e1c31p2 0 dc 0 ac 0
R1c31p2 e1c31p2 rc31p2 50
V2c31p2 e2c31p2 0 dc 0 ac 2
R2c31p2 e2c31p2 qc31p2 50
Cbc31p2 qc31p2 oc31p2 100p
Vbc31p2_0 bc31p2_0 0 {vdd}
Vbc31p2_1 bc31p2_1 0 {vdd}
Vbc31p2_2 bc31p2_2 0 {vdd}
Vbc31p2_3 bc31p2_3 0 {vdd}
Vbc31p2_4 bc31p2_4 0 {vdd}

.control
ac dec 40 50e6 20e9
let s11 = v(rc0p1) - 1
let s21 = v(qc0p1)
let s22 = v(qc0p2) - 1
let s12 = v(rc0p2)
let delta = s11 * s22 - s12 * s21
let mu0 = (1 - mag(s11) ^ 2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
let least0 = vecmin(mu0)
echo mu_min_code_0 = $&least0
let s11 = v(rc16p1) - 1
let s21 = v(qc16p1)
let s22 = v(qc16p2) - 1
let s12 = v(rc16p2)
let delta = s11 * s22 - s12 * s21
let mu16 = (1 - mag(s11) ^ 2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
let least16 = vecmin(mu16)
echo mu_min_code_16 = $&least16
let s11 = v(rc31p1) - 1
let s21 = v(qc31p1)
let s22 = v(qc31p2) - 1
let s12 = v(rc31p2)
let delta = s11 * s22 - s12 * s21
let mu31 = (1 - mag(s11) ^ 2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
let least31 = vecmin(mu31)
echo mu_min_code_31 = $&least31
let worst = least0
if least16 < worst
  let worst = least16
end
if least31 < worst
  let worst = least31
end
echo mu_min = $&worst
.endc
.end
