* source noise at a resistor temperature
* ==============================================================================
* noise_source_317k.sp  Source lines of a noise deck that ngspice reads at 317 K
* ==============================================================================
* Rs carries temp=16.85, which ngspice 45 turns into a noise temperature of
* 317 K whatever the circuit temperature, so the noise figure reads high.
Vs     emf  0    dc 0 ac 1
Rs     emf  rfin 50 temp=16.85
noise v(out) vs lin 1 2.44e9 2.44e9
let nf = 20 * log10(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
