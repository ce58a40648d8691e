Active diode design notes
=========================

Loop gain at 60 uA
------------------
The first gate drive had a 20 times mirror onto a gate diode at 0.15 um, and the
loop gain at 60 uA sat near 0 dB, so the phase measure found no crossing at
typical and fast_hot. The cause is the pass device itself. At a 15 to 30 mV drop
it is in deep triode, so its own conductance is several times its
transconductance. We raised the current gain (50 times mirror, gate diode at
0.35 um, 30 nA on the in side), which cut the drop at 60 uA from 82 mV to 29 mV,
but the gain at 60 uA stays within a few dB of unity. The loop bench now prints a
margin of 180 degrees when the gain never reaches 1, and it prints the DC gain
beside it (g0_60u_db).

Offset measure in the deck
--------------------------
{vdd/2} is not substituted inside .control, so the first offset run measured
nothing. The deck now takes half of v(out) into a vector.

Reverse charge integral
-----------------------
A meas integ on a vector made by let is not found, and '>' inside .control is a
redirect. The falling bench integrates with integ() and the gt operator.
