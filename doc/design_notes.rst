=====================================
NISCAL design notes
=====================================

1 Purpose
=========

Each design failure met while building NISCAL is kept here with its cause and
its fix, together with every attempt at a figure that is still missed. Figures
name the run that made them and are from the schematic unless stated.

2 Design failures
=================

2.1 Replica bias did not fit at 1.08 V
--------------------------------------

A replica of one M1 finger under one M2 finger, with a source follower from the
replica drain to vbias, was meant to copy M1's drain voltage at every corner.
At ss_cold vbias alone is 0.66 V and the follower needs about 0.55 V more, so
the reference node rose to 1.21 V against a 1.08 V supply (operating point at
ss_cold, bias and LNA alone).

Fix: the replica is a diode-connected M1 finger. Its drain sits at vbias, which
matches M1's drain at tt (0.56 V against 0.54 V) but not at the slow corner,
where M1 runs 14% below 40 times iref (3.21 mA against 3.74 mA at tt in the
same run, before M1 was resized).

2.2 Gain peak outside the varactor range
----------------------------------------

With M1 at 300 um the voltage gain at 2.44 GHz kept rising as the shunt
capacitance fell to zero, so no code could reach the gain peak (AC sweep of the
LNA with an ideal shunt capacitor, Lg 8 nH, Ls 0.3 nH). The gain peaks where
the gate node's susceptance cancels that of the source network, about
X / ((Rs + R_Lg)^2 + X^2), while the match needs X / ((Rs - R_Lg)^2 + X^2),
about 1 mS more.

Fix: M1 was reduced until the peak fell near 100 fF of varactor capacitance
and the best match near 190 fF, both inside the varactor's range.

2.3 Gate resistance of the RF transistor model
----------------------------------------------

The kit's RF MOS model (rfmode=1) gives each instance one fixed gate
resistance that ng does not divide. A single 40-finger varactor showed a Q near
8, and without rfmode=1 the model has no channel resistance at all, so Q read
in the hundreds (varactor bench, tt).

Fix: the varactor and M1 and M2 are parallel two-finger cells (m on the kit
device) in RF mode. For M1 this raised the gate capacitance, moved the best
match from 190 fF to 100 fF of varactor capacitance and added 0.15 dB of noise
figure, so M1 went from 48 fingers to 40 and Ls from 0.7 nH to 0.9 nH.

2.4 Every clock edge counted twice by the logic
-----------------------------------------------

An adc_bridge with two thresholds passes a level between them to the logic as
x, and 0 to x and x to 1 are both rising edges in Verilog. In the first closed
loop the probes came every two clocks and done rose at 0.84 us.

Fix: the bridge into the cosimulation has one threshold at vdd/2.

2.5 Operating point of the top lost with an ideal stand-in
----------------------------------------------------------

A behavioural comparator used while plumbing the bench made gmin and source
stepping fail, and the transient operating point then failed at the coupling
capacitor of the varactor. With transistor comparators the operating point
converges.

Fix: no behavioural element is used in the top, as the specification requires.

2.6 DAC settling and current
----------------------------

The string DAC with a 32-tap binary switch tree drew 244 uA at tt and settled
in 44 ns at ss_hot and 53.5 ns at ss_cold against 40 ns, because the tap
resistance of a linear divider is at least f(1 - f) vdd / I and the nMOS side of
each transmission gate sits at threshold in mid-window (dac bench). It also had
113 transistors, which made the closed-loop transient slow.

Fix: a string of binary-weighted segments, 1 to 16 units below vtune with nMOS
shorts near vss and 1 to 16 units above it with pMOS shorts near vdd. Bit k
inserts its lower segment and shorts its upper one, so the total is constant,
the output rises one unit a code and, because a closed switch only adds
resistance, it is monotonic while a switch stays under one unit. It settles in
29.7, 36.0, 34.7 and 24.3 ns at tt, ss_hot, ss_cold and ff_cold with 139 uA at
tt, from 20 transistors (dac bench at each corner).
