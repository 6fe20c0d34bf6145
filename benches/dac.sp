NISCAL DAC settling bench
* ==============================================================================
* dac.sp  DAC settling into the varactor and its bypass
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The DAC has its own source so that its string current can be read alone.
Vdd     vdd     0  {vdd}
Vdac    vdd_dac 0  {vdd}

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* The code starts at 8 and steps every 200 ns from 20 ns to 24, 8, 15, 16 and
* 15, with 50 ps edges into the kit buffers: a 16-code step each way on the MSB
* and the two steps where every bit changes.
.param t1=20n t2=220n t3=420n t4=620n t5=820n edge=50p
Vbit0  bit0  0  pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
Vbit1  bit1  0  pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
Vbit2  bit2  0  pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
Vbit3  bit3  0  pwl(0 {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
Vbit4  bit4  0  pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Xbuf0  c0    bit0 vdd 0 sg13g2_buf_2
Xbuf1  c1    bit1 vdd 0 sg13g2_buf_2
Xbuf2  c2    bit2 vdd 0 sg13g2_buf_2
Xbuf3  c3    bit3 vdd 0 sg13g2_buf_2
Xbuf4  c4    bit4 vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* DAC and its load
* ------------------------------------------------------------------------------
Xdac   c0 c1 c2 c3 c4 vtune vdd_dac 0 dac
Xvar   gate vtune vdd 0 varactor

* The gate port is held at the LNA gate bias by a source, the heaviest load the
* DAC can see through the coupling capacitor.
Vgate  gate  0  0.45

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
.control
save v(vtune) i(vdac)
tran 50p 1020n 0 100p

* Final values, averaged over the last 5 ns of each code
let span  = 200n
let start = 20n
let final = vector(6)
let k = 0
while k < 6
  let window = (time ge start+k*span-5n) and (time lt start+k*span)
  if k = 5
    let window = (time ge 1015n)
  end
  let final[k] = mean(v(vtune)*window)/mean(window)
  let k = k + 1
end

* One code step from the 16-code steps, and a quarter of it as the band
let step = abs(final[1] - final[2])/16
let band = step/4

* Last time outside the band after each step, from the bit edge
let settle = vector(4)
let chosen = vector(4)
let chosen[0] = 1
let chosen[1] = 2
let chosen[2] = 4
let chosen[3] = 5
let k = 0
while k < 4
  let n = chosen[k]
  let edge_time = start + (n - 1)*span
  let inside = (time ge edge_time) and (time lt edge_time+span-5n)
  let outside = abs(v(vtune) - final[n]) gt band
  let settle[k] = vecmax(time*inside*outside) - edge_time
  let k = k + 1
end

let settle_ns = vecmax(settle)*1e9
let window = (time ge 180n) and (time lt 215n)
let dac_current_ua = -mean(i(vdac)*window)/mean(window)*1e6
echo "settle_ns = $&settle_ns"
echo "dac_current_ua = $&dac_current_ua"
.endc

.end
