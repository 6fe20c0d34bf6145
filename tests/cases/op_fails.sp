* operating point that does not converge
* ==============================================================================
* op_fails.sp  A deck whose operating point needs ngspice's fallbacks
* ==============================================================================
* The source's current jumps from 1 A to -1 A as v(a) crosses 0.5 V and the
* resistor holds no solution between, so Newton, gmin and source stepping
* all fail and ngspice falls back to a transient operating point.

R1  a  0  1
B1  0  a  I = v(a) < 0.5 ? 1 : -1

.control
op
print v(a)
.endc
.end
