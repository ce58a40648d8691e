Bias
====

The bias cell is a beta multiplier in weak inversion. A 1:4 NMOS pair sets
about 45 mV across 2.2 MOhm of high_po poly, and four PMOS copies of the
core current source 20 nA units into the blocks, which sink them through
diode-connected NMOS. The core and start-up draw 40 nA at typical.

The start-up PMOS injects into the diode side of the core while its gate is
held low by a MIM capacitor, and a copy of the core current charges that gate
to vrec once the core runs. On a 100 ms ramp the gate stays low until the core
turns on near 0.7 V, so the same circuit serves both ramps.

Results
-------

===========  =========  ============  ============  ==========
Corner       start_us   output (nA)   core (nA)     ramp
===========  =========  ============  ============  ==========
typical      2.1        19.9          39.8          10 us
slow_cold    4.9        15.4          30.9          10 us
fast_hot     0.4        26.6          53.1          10 us
===========  =========  ============  ============  ==========

The 100 ms ramp is within 10% of its final current before the ramp ends at
every corner.

Design notes
------------

The output current goes as T/R, so it spreads from 15 nA at slow_cold to
27 nA at fast_hot. That is inherent to the topology and is not trimmed. The
ring oscillator and the regulator meet their rows with the spread.

The start-up fires once. If vrec dips without falling far enough to discharge
the capacitor, the core could in principle sit in its zero state afterwards.
A power-on reset is later work, and en is held low by the system meanwhile.

The first startup testbench loaded each output with one l=4 unit, while the
blocks sink their unit through two in parallel. The loads now match the
blocks', and the testbench prints every output.

Brown-out
---------

The brownout bench drops vrec from vdd to 0.6 V and back within 1 ms. At
slow_cold the core stops at 0.6 V, and the start-up gate x follows vrec down
only to the dip level through the junction of xmx. When vrec came back, xms
saw 0.57 V of gate drive, below a regular-Vt threshold at ss and 0 C, and the
core restarted on leakage 172 us after the ramp (bias_brownout allows 100 us).
A wider regular-Vt xms (2/0.5 um) changed nothing. A low-Vt xms at 2/0.5 um
restarted at once but leaked into ng at fast_hot and raised every output from
26.6 to 38.4 nA. At 0.42/4 um low Vt it restarts at every corner and adds
0.3% at fast_hot.

Layout
------

``layout/bias.py`` draws the block (see the layout document for the
floorplan). LVS matched on the first build, with the four MOS dummies and the
two dummy resistor segments dropped as shorted devices.

Start-up on the extracted block (``signoff sim signoff/bias.toml startup
--corner CORNER``, and the same with ``--schematic``, where the schematic has
no wire estimates any more):

===========  =========  =========  ============  ===========
Corner       extracted  schematic  output (nA)   core (nA)
===========  =========  =========  ============  ===========
typical      3.39 us    2.90 us    19.90         39.8
slow_cold    7.16 us    6.46 us    15.43         30.9
fast_hot     1.09 us    0.37 us    26.69         53.3
===========  =========  =========  ============  ===========

The start-up figures are those of the 10 us ramp. The 100 ms ramp reads 0 at
every corner, on both netlists, since the core settles before the ramp ends.
The output currents agree within 0.1% between the two netlists.

**Implants between the resistor strips.** The strips stand 0.8 um apart, so
the p+ implant and the poly cut that the drawer puts round each strip came
0.23 and 0.26 um apart (psdm.1, npc.2). One implant and one cut now cover the
whole array.

**Well tie too far.** The PMOS row had ties at its ends only, and the
middle devices were 15.5 um from them (LU.3). A tie row now runs under the
row in the same well.
