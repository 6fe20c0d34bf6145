NISCAL varactor bench
* ==============================================================================
* varactor.sp  Varactor capacitance and Q at every DAC code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and code bits
* ------------------------------------------------------------------------------
Vdd    vdd    0    {vdd}

* Each bit comes through the kit buffer that drives it on silicon.
Vbit0  bit0   0    0
Vbit1  bit1   0    0
Vbit2  bit2   0    0
Vbit3  bit3   0    0
Vbit4  bit4   0    0
Xbuf0  c0     bit0 vdd 0 sg13g2_buf_2
Xbuf1  c1     bit1 vdd 0 sg13g2_buf_2
Xbuf2  c2     bit2 vdd 0 sg13g2_buf_2
Xbuf3  c3     bit3 vdd 0 sg13g2_buf_2
Xbuf4  c4     bit4 vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* DAC and varactor
* ------------------------------------------------------------------------------
Xdac   c0 c1 c2 c3 c4 vtune vdd 0 dac
Xvar   gate vtune vdd 0 varactor

* The gate port sits at the LNA gate bias and carries the AC probe.
Vgate  gate   0    dc 0.45 ac 1

* ------------------------------------------------------------------------------
* Code sweep at 2.44 GHz
* ------------------------------------------------------------------------------
.control
* Scalars are made before the first analysis so that every plot can see them.
let supply  = @vdd[dc]
let omega   = 2*pi*2.44e9
let c_first = 0
let c_last  = 0

let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = supply*(rest - 2*floor(rest/2))
    alter vbit{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  ac lin 1 2.44e9 2.44e9
  let admittance  = -i(vgate)
  let capacitance = imag(admittance)/omega*1e15
  let quality     = imag(admittance)/real(admittance)
  set index = "$&code"
  echo "c_code_{$index}_ff = $&capacitance"
  echo "q_code_{$index} = $&quality"
  if code = 0
    let c_first = capacitance
  end
  if code = 31
    let c_last = capacitance
  end
  let code = code + 1
end

let c_ratio = c_first/c_last
echo "c_ratio = $&c_ratio"
.endc

.end
