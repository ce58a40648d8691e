Ring oscillator
===============

The clock is a five-stage current-starved ring. The 20 nA unit from the bias
cell is mirrored to 10 nA into every stage on both sides, and minimum-width
l=1.4 inverters put about 5 fF on each ring node, which sets about 125 kHz at
1.5 V. The frequency stays flat over corners because the bias current and the
supply move together (f goes as I/CV).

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
buffer and 5 fF. It runs 7 ms, which is 500 cycles down to 72 kHz, with a
100 ns maximum step and the KLU solver. The step was 20 ns until the blocks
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
the post script refused the run. It prints
``f_khz`` (100 cycles after the tenth) and ``i_na`` (ring and bias unit, over
the same cycles), and writes v(clkb) to ro.txt. The post script
``python3 -m solflip.measure ro`` reads that file and prints ``runts``, the sum
of short intervals (rising edges closer than a quarter of the median period)
and partial pulses (excursions that leave a rail by a quarter of the swing
and come back without reaching three quarters). It fails below 500 cycles.

The buffer's own supply (vload) is not part of ``i_na``.

Results
-------

Figures from ``signoff sim signoff/solflip.toml ro --corner CORNER --samples
10 -j 2``, with ib from the bias cell. The current includes the 20 nA unit
that the block sinks. Runts are counted over the nominal run and the 10
fixed-seed mismatch samples at each corner.

===========  ========  ==============  =======  ==============  ======  =======
Corner       f (kHz)   f, samples      i (nA)   i, samples      cycles  runts
===========  ========  ==============  =======  ==============  ======  =======
typical      123.4     107.4 to 129.8  53.6     49.1 to 56.8    674     0
slow_cold    128.7     111.7 to 136.5  35.5     31.8 to 38.1    702     0
fast_hot     109.3     96.9 to 112.8   89.2     83.4 to 94.7    598     0
===========  ========  ==============  =======  ==============  ======  =======

The fewest cycles in any run are 530 (a fast_hot sample at 96.9 kHz). One
run takes about 2 min on one core (116 s at slow_cold with two runs
sharing the machine), so the 33 runs of the three corners cost about an hour
of core time at the 20 ns step.

At fast_hot the kit buffer draws a further 7.6 nA from its own supply
(1.2 ms run, nominal).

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

**Current at fast_hot.** The block draws 89.2 nA at fast_hot (up to 94.7 nA
over the samples), down from 98.7 nA but short of the 80 nA aim. Most of the rest is the bias unit
(26.6 nA), the 13 nA mirror branch and crowbar in the starved stages while
their inputs slew, which scales with the starving current.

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
drawn bias cell, over a 1.5 ms run (``signoff sim signoff/ro.toml ro --corner
CORNER --at ro_span=1.5e-3``, and the same with ``--schematic``, where the
schematic has no wire estimates any more):

===========  ===========  ===========  ===========  ===========
Corner       f extracted  f schematic  i extracted  i schematic
===========  ===========  ===========  ===========  ===========
typical      107.0 kHz    154.4 kHz    56.2 nA      55.2 nA
slow_cold    108.4 kHz    168.2 kHz    36.9 nA      36.4 nA
fast_hot     95.4 kHz     134.0 kHz    98.3 nA      94.8 nA
===========  ===========  ===========  ===========  ===========

Over 10 fixed-seed mismatch samples at fast_hot the extracted ring runs at
86.5 to 106.5 kHz.

**Ring nodes slower than estimated.** The schematic's wire estimate was 2 fF
a ring node, which gave 123 kHz at typical. The first layout put 3.5 to 4.6 fF
on each node and ran at 99.7 kHz (89.8 kHz at fast_hot). More than half of it
was coupling to the other ring nodes: a stage's output drop ran 0.34 um from
its own gate drop through the whole channel, and the next column's gate drop
faced it from 1.1 um. The output now leaves its drain through a short jog
halfway to the next column, the channel holds four rows in place of five and
starts at the switch row, and the Schmitt input sits right after the last
ring column, so the ring tracks reach 5.0 um in place of 6.4 um. That gave
2.8 to 3.9 fF and 107 kHz.

**Equal stages.** With the stages in ring order, stages 1 to 4 carry 2.25 fF
each and r5 5.2 fF, because it runs back over four columns, and the ring
reaches 112.8 kHz. The columns are therefore ordered 3 4 2 5 1, so every hop
spans one or two columns, and each ring track is drawn as long as the longest
one. The extracted delay of every stage, taken against the schematic's, grows
by a factor of 1.34 to 1.55 (1.27 to 1.48 in ring order, where stage 5 is
the slowest).

**Narrow dummies.** The first dummies at the ends of the ring were 0.42 um
strips like the ring devices. The drawer's li tie from the gate pad stops at
the strip's edge and missed the contacts of so narrow a strip, so the dummies
were left floating (li.3, met1.6, and LVS counted them as devices). They are
1 um wide.
