* ==============================================================================
* comparator_ideal.sp  Stand-in comparator with a set offset
* ==============================================================================

* outp follows the sign of inp - inn - offset, without clock or kickback.
* A stuck output is chosen with stuck = 1 (always low).
.subckt comparator inp inn clk outp vdd vss
Bout  outp vss V = (1 - stuck)*v(vdd,vss)*0.5*(1 + tanh((v(inp,inn) - offset)/10u))
Cclk  clk  vss 5f
.ends comparator
