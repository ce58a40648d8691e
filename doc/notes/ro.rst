Ring oscillator
===============

The clock is a five-stage current-starved ring. The 20 nA unit from the bias
cell sets the gate of every n source directly and, through a 10 nA branch, the
gate pb of the p sources. Each stage has a low-Vt n switch (l=0.5) and a plain
p switch (l=1), starved by a 0.42 um n source at l=4 (about 6 nA at typical)
and a 0.42 um p source at l=3 (about 16 nA), figures from DC operating points
of one strip against the bias devices. The narrow strips carry more per um
than the W = 1 um tables give. The drawn ring nodes carry 2.3 to 3.5 fF of
wiring, about two thirds of the devices' own charge, and the ring runs at
125 kHz at typical on the extraction.

A starved ring goes as I/CV, so with a fixed stage current the 1.8 V corners
are the slow ones: every edge swings further, and the far switch stays on over
more of it. The bias current moves as well, from 15.4 nA at slow_cold to
24.5 nA at the fast 1.2 V crossing. We therefore make the p sources three
times stronger than the n sources, which brings the fast 1.8 V,
high-passives crossing to 0.57 of the fast 1.2 V one (0.39 with both sides at
10 nA). Over the corners, the crossings and their mismatch samples the clock
then spans 91.5 to 193.5 kHz, inside the 80 to 200 kHz window.

The last ring node (r5) slews over a microsecond or more, so it is squared by
a Schmitt trigger built from starved stages. A starved inverter (20 nA a side)
drives node a, and a starved latch holds a against it: b is a starved inverter
of a, and a keeper inverter of b, starved at 10 nA, drives a back to its own
state. a can move only when the input stage beats the other side plus the
keeper, which needs r5 well past mid-rail. Once b has followed, the keeper
pushes a the same way, so neither kickback from the later stages nor a small
disturbance on r5 can turn an edge back. The feedback ends on a, so the ring
node sees one gate, as it did before.

An output driver starved at 100 nA turns the slow edge of b into an edge of
tens of ns on c, and a minimum inverter (xpo/xno) drives clk. The sequencer
takes clk through a kit buf_1, which the testbench includes.

At slow_cold (vrec 1.2 V) a leaves its rail when r5 passes about 0.6 V on the
way up and about 0.25 V on the way down. a, b and c are monotonic
through every edge that was inspected. The only kickback left is a bump of
about 20 mV on c and b as the next stage switches, far inside the latch's
margin.

Testbench
---------

benches/ro.sp feeds the ring from the bias cell and loads clk with the kit
buffer and 5 fF. It runs 6.3 ms, which is 500 cycles after start-up down to
the 80 kHz floor, 14% below the slowest run of the corners, crossings and
samples (91.5 kHz, a slow_cold sample), with a 100 ns maximum step and the KLU
solver. The step was 20 ns until the blocks
were drawn and 50 ns until CI's core time had to come down: at typical on the
extracted ring, 100 ns read 107.52 kHz against 107.38 kHz at 50 ns, 0 runts
over 748 cycles, and took 49 s of CPU against 85 s; 200 ns read 108.14 kHz.
The edges still take the integrator's own short steps, and the maximum step
only spaces the points on the slow ramps between them. With KLU and device
bypass the run took 38 s, but the bench takes KLU alone, because bypass
stalled the bias cell's start-up in the start-up bench (doc/notes/window.rst).
Over 1 ms at typical, 50 ns took 13 s against
26 s on one core and moved f_khz from 123.37 to 123.26. At 50 ns the plain
trapezoidal rule let the buffer's output ring from point to point after an
edge, and in one fast_hot mismatch sample a single point back at the rail
read as four runts. The bench therefore uses the damped rule (xmu = 0.4) of
the whole-IP benches. That sample then reads 0 runts over 950 cycles, and on
the extracted block at typical over 1.5 ms the current reads 56.41 nA against
56.22 nA at 20 ns undamped. It first ran 5.5 ms, which gave
only 443 cycles at the fast-transistor, high-passives crossing (80.8 kHz), so
the post script refused the run, and then 7 ms until the ring was resized. It
prints
``f_khz`` (100 cycles after the tenth) and ``i_na`` (ring and bias unit, over
the same cycles), and writes v(clkb) to ro.txt. The post script
``python3 -m solflip.measure ro`` reads that file and prints ``runts``, the sum
of short intervals (rising edges closer than a quarter of the median period)
and partial pulses (excursions that leave a rail by a quarter of the swing
and come back without reaching three quarters). It fails below 500 cycles.

The buffer's own supply (vload) is not part of ``i_na``.

Results
-------

Figures on the extracted ring with ib from the extracted bias cell, from
``signoff sim signoff/solflip.toml ro --corner CORNER`` (the nominal run and
the 10 fixed-seed mismatch samples of the ro rows). The current includes the
20 nA unit that the block sinks. The cycles are the fewest of the 11 runs, and
runts are counted over all of them. One 6.3 ms run took 117 s at typical,
with three runs sharing the machine.

===========  ========  ==============  =======  ==============  ======  =======
Corner       f (kHz)   f, samples      i (nA)   i, samples      cycles  runts
===========  ========  ==============  =======  ==============  ======  =======
typical      125.3     114.7 to 139.9  57.2     52.8 to 60.8    718     0
slow_cold    102.9     91.5 to 116.2   34.2     30.7 to 36.4    571     0
fast_hot     143.7     133.1 to 154.1  114.7    99.5 to 155.2   835     0
===========  ========  ==============  =======  ==============  ======  =======

The crossings (``make crossings``, the same extraction, 10 samples at
fast_high_rc; the crossings document has every figure):

=============  ========  ==============  ======  =======
Crossing       f (kHz)   f, samples      cycles  runts
=============  ========  ==============  ======  =======
slow_hot       134.2                     840     0
fast_cold      168.8                     1057    0
fast_hot_low   193.5                     1214    0
slow_low_rc    134.2                     840     0
fast_high_rc   110.2     101.5 to 118.2  636     0
=============  ========  ==============  ======  =======

The fast 1.2 V crossing is the fastest run, 3% under the 200 kHz ceiling,
and a slow_cold sample the slowest, 14% over the 80 kHz floor. The row on the
current (60 nA) holds at typical only. At fast_hot the block draws 114.7 nA,
against 89 nA before the resize, because the clock runs 50% faster there
(143.6 against 95.8 kHz on the two extractions) and the crowbar of the
Schmitt stages and the output inverter goes with the clock rate: they take
51 nA against 34 nA, the ring's stages 22 nA against 20 nA (a zero-volt
source on each group's supply in a copy of each extracted netlist, 1.3 ms
runs).

Design notes
------------

**Runts from the first squaring buffer.** The first cut squared r5 with a
starved inverter into an unstarved one, with no hysteresis. The starved
inverter is nearly balanced while its input is mid-rail (both sides sit at
their current limit), so its output node moved slowly and any kickback or
disturbance near the threshold could turn it back. Runts of 0.1 to 0.3 us
were reported at slow_cold in whole-IP runs. The fix is the latch keeper
described above.

We could not reproduce those runts. The old circuit in this testbench at
slow_cold gave 0 runts over 707 cycles (f 129.0 kHz, i 31.0 nA) and over all
10 mismatch samples, with the 20 ns step and with a 2 us step. A window run
at slow_cold (R_L open) on the current tree also gave 0 short intervals and 0
partial pulses over 539 cycles of clk. So this testbench is not yet shown to
catch the failure that was reported, and the runts may have come from the
window's coarse time step or from an earlier netlist. The hysteresis stays,
because the first cut had no margin against such a disturbance at all.

**Half-current Schmitt.** Starving the input stage and the latch at 10 nA,
with a 5 nA keeper (l=8), raised the supply current (95.7 nA against 90.7 nA
at fast_hot), because the slower edge of a lengthens the crowbar in every
later stage. It was dropped.

**clk straight from the starved driver.** Taking clk from the 100 nA stage,
without xpo/xno, cut the block's current at fast_hot to 79.7 nA, but the
slower clk edge moved 60 nA of crowbar into the kit buffer. It was dropped.

**Current at fast_hot.** Before the resize the block drew 89.2 nA at fast_hot
(up to 94.7 nA over the samples), down from 98.7 nA but short of the 80 nA
aim. Most of the rest is the bias unit
(26.6 nA), the 13 nA mirror branch and crowbar in the starved stages while
their inputs slew, which scales with the starving current. The resized ring
draws 114.7 nA there (see Results).

**Ring too slow on its extraction.** The ring was sized on the schematic with
a wire estimate of 2 fF a ring node, but the drawn nodes carry 2.8 to 3.9 fF.
The extracted ring ran 107.5 kHz at typical and 70.5 kHz at the fast 1.8 V,
high-passives crossing (64.0 to 78.8 kHz over its mismatch samples), below
the 80 kHz floor. Making it faster alone could not have fixed it: with both
sides at 10 nA the fast 1.2 V crossing ran 2.56 times as fast as the fast
1.8 V one, and the window allows 2.5 before mismatch. The fix is the resize
described at the top, done on the extracted netlist of the drawn ring with
the devices changed in it, then drawn and extracted again. Shorter switches
(l=0.5 n, l=1 p) lower the gate charge, and the stronger p sources bring the
ratio between the fast crossings down to 1.76. Over the nominal runs of every
corner and crossing the clock spans 1.88 to one (2.12 with the mismatch
samples).

Changes that were tried on the same extraction and dropped:

- Plain l=0.5 switches with the 10 nA sources ran 169 kHz at typical and
  64.7 nA, and widened the spread between the fast crossings to 2.65.
- Low-Vt p switches brought the fast 1.8 V crossing to 0.49 of the fast
  1.2 V one, but ran the slow 1.2 V, low-passives crossing 3.2 times as fast
  as the fast 1.8 V one and widened the mismatch spread to -15%.
- Mirrors of twice the width throughout left the worst mismatch sample at
  0.87 of nominal, because the bias cell's own spread (18.1 to 20.5 nA at the
  fast 1.8 V crossing) sets most of it.
- Drawing every ring track at its own length, in place of the longest, cut the
  ring nodes' wiring by 9% and raised the clock by 4%, with 0.7 nA more at
  typical and 202 kHz at the fast 1.2 V crossing.

Runts during the supply ramp
----------------------------
Once runts were counted by phase (see the window notes), three of the 30 mismatch samples at typical
showed one short phase (0.05 to 0.23 us) near 9.6 us, while the bench's supplies were still ramping and
the ring was starting. The sequencer is in reset then. The count now starts at 20 us, and the 33 runs of
that CI read 0 runts from there on.

Layout
------

``layout/ro.py`` draws the block (see the layout document for the
floorplan). Frequency and current on the extracted block, with ib from the
drawn bias cell, over a 1.5 ms run (``signoff run signoff/ro.toml``, and
``signoff sim signoff/ro.toml ro --corner CORNER --at ro_span=1.5e-3
--schematic``, where the schematic has no wire estimates):

===========  ===========  ===========  ===========  ===========
Corner       f extracted  f schematic  i extracted  i schematic
===========  ===========  ===========  ===========  ===========
typical      125.3 kHz    212.7 kHz    57.2 nA      59.1 nA
slow_cold    102.9 kHz    190.5 kHz    34.3 nA      35.2 nA
fast_hot     143.6 kHz    244.0 kHz    116.3 nA     119.0 nA
===========  ===========  ===========  ===========  ===========

The wiring is about 40% of a ring node's charge, so the schematic alone runs
1.7 to 1.9 times as fast and is no guide to the clock. Before the resize the
extracted ring ran 107.0, 108.4 and 95.4 kHz.

The n switches of the ring sit in lvtn, the dummies beside them too. In the p
source row the ring's sources (l=3) have a gate of their own between the bias
diode's and the Schmitt's (l=4), each with its own pad, since one poly bar
spans every strip under it.

**Ring nodes slower than estimated.** The schematic's wire estimate was 2 fF
a ring node, which gave 123 kHz at typical. The first layout put 3.5 to 4.6 fF
on each node and ran at 99.7 kHz (89.8 kHz at fast_hot). More than half of it
was coupling to the other ring nodes: a stage's output drop ran 0.34 um from
its own gate drop through the whole channel, and the next column's gate drop
faced it from 1.1 um. The output now leaves its drain through a short jog
halfway to the next column, the channel holds four rows in place of five and
starts at the switch row, and the Schmitt input sits right after the last
ring column, so the ring tracks reach 5.0 um in place of 6.4 um. That gave
2.8 to 3.9 fF and 107 kHz. With the resized switches both switch rows are
0.4 um lower, and the nodes carry 2.3 to 3.5 fF.

**Equal stages.** With the stages in ring order, stages 1 to 4 carry 2.25 fF
each and r5 5.2 fF, because it runs back over four columns, and the ring
reaches 112.8 kHz. The columns are therefore ordered 3 4 2 5 1, so every hop
spans one or two columns, and each ring track is drawn as long as the longest
one. With the first sizes the extracted delay of every stage, taken against
the schematic's, grew by a factor of 1.34 to 1.55 (1.27 to 1.48 in ring
order, where stage 5 is the slowest).

**Narrow dummies.** The first dummies at the ends of the ring were 0.42 um
strips like the ring devices. The drawer's li tie from the gate pad stops at
the strip's edge and missed the contacts of so narrow a strip, so the dummies
were left floating (li.3, met1.6, and LVS counted them as devices). They are
1 um wide.

Duty cycle
----------

With the p sources about three times the n sources, the ring's rising and falling stages are no longer
alike, and the clock at the sequencer is high for 64 % of its period at typical, 66 % at slow_cold and
71 % at fast_hot (Run H's windows, CI on commit 2c204c5). The shortest half-period is 2.0 us, at fast_hot.
The sequencer times its phases on both edges, and in every window of Run H the flip ran its 36 clock
rises with 34 switch edges inside hold, none outside, no overlap and the phase timing of sequence_ok.
