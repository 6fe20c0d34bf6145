* niscal model, drawn core
* ==============================================================================
* model_core.sp  Port admittances and drain noise of the drawn core
* ==============================================================================
* model_bench.py fills in the placeholders and runs the copy in its run folder.

.include @{header}
.include @{netlist}

* ------------------------------------------------------------------------------
* Core, bias and tuning at the reference code
* ------------------------------------------------------------------------------
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{iref}
Xbias  iref vbias det_bias vdd 0 bias
Xdac   c0 c1 c2 c3 c4 vtune vdd 0 dac
Xcore  in gate src out vbias vtune en track sample hold prev det_bias vdd 0 niscal_core

Vbit0  bit0 0    @{bit0}
Vbit1  bit1 0    @{bit1}
Vbit2  bit2 0    @{bit2}
Vbit3  bit3 0    @{bit3}
Vbit4  bit4 0    @{bit4}
Vlen   len  0    0
Vltr   ltr  0    @{vdd}
Vlsa   lsa  0    @{vdd}
Xbuf0  c0     bit0 vdd 0 sg13g2_buf_2
Xbuf1  c1     bit1 vdd 0 sg13g2_buf_2
Xbuf2  c2     bit2 vdd 0 sg13g2_buf_2
Xbuf3  c3     bit3 vdd 0 sg13g2_buf_2
Xbuf4  c4     bit4 vdd 0 sg13g2_buf_2
Xben   en     len  vdd 0 sg13g2_buf_2
Xbtr   track  ltr  vdd 0 sg13g2_buf_2
Xbsa   sample lsa  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Port terminations
* ------------------------------------------------------------------------------
* Each port sees 1 ohm through 1 uF, so that every node keeps its own DC level.
* The coil's series resistance carries the DC of src and out as in the circuit.
Lin    in    0      1m
Lsrc   src   src_dc 1m
Rsrc   src_dc 0     @{r_ls}
Lout   out   out_dc 1m
Rout   out_dc vdd   @{r_ld}

Cin    in    in_t   1u
Rin    in_t  in_s   1 noisy=0
Vin    in_s  0      dc 0 ac 0
Cgate  gate  gate_t 1u
Rgate  gate_t gate_s 1 noisy=0
Vgate  gate_s 0     dc 0 ac 0
Csrc   src   src_t  1u
Rsrct  src_t src_s  1 noisy=0
Vsrc   src_s 0      dc 0 ac 0
Cout   out   out_t  1u
Routt  out_t out_s  1 noisy=0
Vout   out_s 0      dc 0 ac 0

.options sparse

* ------------------------------------------------------------------------------
* One run a driven port at 2.44 GHz, then drain noise
* ------------------------------------------------------------------------------
.control
op
let vgate_dc = v(gate)
let vsrc_dc  = v(src)
let vout_dc  = v(out)
let idd_dc   = -i(vdd)
echo "dc gate $&vgate_dc"
echo "dc src $&vsrc_dc"
echo "dc out $&vout_dc"
echo "dc idd $&idd_dc"

foreach port vin vgate vsrc vout
  alter vin acmag = 0
  alter vgate acmag = 0
  alter vsrc acmag = 0
  alter vout acmag = 0
  alter $port acmag = 1
  ac lin 1 2.44e9 2.44e9
  let r1 = real(v(in))
  let i1 = imag(v(in))
  let r2 = real(v(gate))
  let i2 = imag(v(gate))
  let r3 = real(v(src))
  let i3 = imag(v(src))
  let r4 = real(v(out))
  let i4 = imag(v(out))
  echo "port $port v $&r1 $&i1 $&r2 $&i2 $&r3 $&i3 $&r4 $&i4"
  let r1 = real(-i(vin))
  let i1 = imag(-i(vin))
  let r2 = real(-i(vgate))
  let i2 = imag(-i(vgate))
  let r3 = real(-i(vsrc))
  let i3 = imag(-i(vsrc))
  let r4 = real(-i(vout))
  let i4 = imag(-i(vout))
  echo "port $port i $&r1 $&i1 $&r2 $&i2 $&r3 $&i3 $&r4 $&i4"
end

alter vin acmag = 0
alter vgate acmag = 1
alter vsrc acmag = 0
alter vout acmag = 0
noise v(out) vgate lin 1 2.44e9 2.44e9
let density = onoise_spectrum
echo "noise $&density"
.endc

.end
