* niscal model, lna block
* ==============================================================================
* model_lna.sp  Port admittances and drain noise of the LNA block
* ==============================================================================
* model_bench.py fills in the placeholders and runs the copy in its run folder.

.include @{header}
.include @{netlist}

* ------------------------------------------------------------------------------
* Block and bias
* ------------------------------------------------------------------------------
Vdd    vdd  0    @{vdd}
Iref   vdd  iref @{iref}
Xbias  iref vbias det_bias vdd 0 bias
Xlna   in   gate src out vbias vdd 0 lna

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
