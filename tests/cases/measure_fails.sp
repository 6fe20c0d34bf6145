* measure that cannot be met
* ==============================================================================
* measure_fails.sp  A deck whose measure fails while ngspice exits 0
* ==============================================================================
* The pulse never reaches 2 V, so the measure fails and ngspice writes its
* error to stderr only.

V1  a  0  pulse(0 1 1n 1n 1n 5n 20n)
R1  a  0  1k

.control
tran 0.1n 10n
meas tran crossing when v(a)=2 rise=1
echo crossing = $&crossing
.endc
.end
