* measure with a known answer
* ==============================================================================
* measure_passes.sp  A deck whose measure holds, for the runner's clean case
* ==============================================================================
* The pulse rises from 0 to 1 V between 1 and 2 ns, so it crosses 0.5 V at
* 1.5 ns.

V1  a  0  pulse(0 1 1n 1n 1n 5n 20n)
R1  a  0  1k

.control
tran 0.01n 10n
meas tran crossing when v(a)=0.5 rise=1
echo crossing_ns = $&crossing
.endc
.end
