* niscal model, varactor block
* ==============================================================================
* model_varactor.sp  Varactor admittance at every code through the DAC
* ==============================================================================
* model_bench.py fills in the placeholders and runs the copy in its run folder.

.include @{header}
.include @{netlist}

* ------------------------------------------------------------------------------
* Supply, code bits and blocks
* ------------------------------------------------------------------------------
Vdd    vdd    0    @{vdd}

* Each bit reaches the DAC through the kit buffer that drives it on silicon.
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

Xdac   c0 c1 c2 c3 c4 vtune vdd 0 dac
Xvar   gate vtune vdd 0 varactor

* The gate port sits at the LNA's gate bias and carries the probe.
Vgate  gate   0    dc @{gate_dc} ac 1

* ------------------------------------------------------------------------------
* Code sweep at 2.44 GHz
* ------------------------------------------------------------------------------
.control
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = @{vdd}*(rest - 2*floor(rest/2))
    alter vbit{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  ac lin 1 2.44e9 2.44e9
  let conductance = real(-i(vgate))
  let susceptance = imag(-i(vgate))
  echo "varactor $&code $&conductance $&susceptance"
  let code = code + 1
end
.endc

.end
