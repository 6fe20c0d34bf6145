* ==============================================================================
* inductor_q10.sp  Lumped inductor with Q of 10 at 2.44 GHz
* ==============================================================================
* The kit has no inductor model. The series resistance is fixed at wL/Q for
* 2.44 GHz and is a normal noisy resistor, so the coil's loss shows in .noise.

.subckt inductor_q10 a b ind=8n
L1    a  mid  {ind}
R1    mid b   {2*3.14159265*2.44e9*ind/10}
.ends inductor_q10
