* ==============================================================================
* comparator_ideal.sp  Stand-in comparator with a set offset
* ==============================================================================

* outp follows the sign of inp - inn - offset, without clock or kickback, and
* of inn - inp - offset while swap is high. A stuck output is chosen with
* stuck = 1 (always low). az is left open, as an ideal comparator needs no
* auto-zero.
.subckt comparator inp inn clk swap az outp vdd vss
Bsign sign vss V = 1 - 2*(v(swap,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bout  outp vss V = (1 - stuck)*v(vdd,vss)*0.5*(1 + tanh((v(sign)*v(inp,inn) - offset)/10u))
Cclk  clk  vss 5f
Caz   az   vss 5f
.ends comparator
