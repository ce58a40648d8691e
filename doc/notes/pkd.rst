Peak detector
=============

The peak detector is the analog half of the idle trigger. While vrec sits at
or above the open-circuit amplitude no diode conducts, so the regular trigger
never fires. The sequencer therefore also starts a flip once rise_p or
rise_n has been high and then low for 16 clock cycles, as long as no diode
has conducted since the last flip. rise_p is high while p is the high node
and still rising, and it falls close to the peak of p. rise_n does the same
for n.

Operation
---------

Each side has a comparator that tracks its piezo node x onto a 4 pF hold
capacitor h through a PMOS charger, and rise is high while the charger
current is above a reference. The charger current is C_h times the slope of
h, so rise compares the slope of the node against a threshold of about
0.03 mV/us. On a half-sine of amplitude A and angular frequency w the slope
falls to that threshold s_th/(A w^2) ahead of the peak (about 120 us at
0.8 V and 65 us at 1.5 V at typical), and the tracking loop and the sense
node add a delay of 50 to 100 us.

The comparator is a symmetric OTA at 2.25 nA. Its pair has a low-Vt device
on h and a regular device at five times the current density on x, so it
balances with h about 170 mV below x. That offset keeps the charger in
saturation while x sits at vrec + 15 mV during conduction, and it keeps the
pair off while x and h both rest near 0 V. The OTA output drives an NMOS
diode (o) with the excess of the x branch over 1.5 times the h branch, so
the output stage carries no current unless x is above h plus the offset. The
factor 1.5 keeps the off-leakage of the low-Vt copy on the x side from ever
reaching the charger at fast_hot. The o diode is mirrored four times onto a
regular-Vt PMOS diode (d), which drives the charger and a copy four times
its size. Both are regular Vt, so they leak only fA onto h when off.

The loop has its dominant pole at h. Near the threshold the OTA's
transconductance times the mirror gain is about 150 nS against 4 pF, a time
constant of about 30 us. The internal nodes o and d sit at 30 to 120 pA near
the threshold, and their poles stay above the loop's crossover.

The copy is compared with a reference sink at r. The sink is 0.47 nA while
rise is high and 0.94 nA while it is low, so rise goes high once the charger
carries 0.24 nA and falls below 0.12 nA. The leakage onto h is about 1 pA at
fast_hot. The first buffer stage pulls down through a 2.25 nA unit and has a
low-Vt PMOS, so it trips a few hundred mV below vrec and r has little to
travel when the charger current fades. It draws no current while r rests at
either rail.

h is reset to vss by an NMOS gated by the other piezo node, so it starts from
0 V in every half-period in which its node is high. While a node is the low
one, its pair is off and nothing fights the reset. During hold a second NMOS
resets h and a third pulls o to vss, which holds the charger off, so rise
stays low through the flip. After the flip the new high node starts near
1 V against an empty h, so its rise goes high as soon as hold falls.

Ports
-----

=========  ======  ===================================================
Port       Type    Function
=========  ======  ===================================================
p, n       in      piezo nodes, 0 to vrec + 15 mV
vrec       supply  1.2 to 1.8 V
vss        ground
ib         in      4.5 nA quarter unit from the bias cell (xmo5)
hold       in      logic, high during a flip
rise_p     out     logic, high while p is the high node and rising
rise_n     out     logic, the same for n
=========  ======  ===================================================

Testbench
---------

``benches/pkd.sp`` feeds the block from the bias cell and drives p and n
through 1 kOhm with rectified half-sines at 100 Hz, the low node held at
5 mV. The sequence is:

#. a 50 us hold to reset the block, then two periods at 1.5 V (vdd at
   slow_cold, since a larger swing would make the diode conduct);
#. two periods at 0.8 V;
#. a half-sine on p with a 288 us hold starting 150 us after its peak,
   during which p falls to 0 and n rises to 2/3 of the peak;
#. n rising at 0.5 mV/us to vrec + 15 mV and held there for 2 ms, then
   falling;
#. one more period at 1.5 V;
#. p rising at 0.5 mV/us to 1 V, then at 0.02 mV/us for 3 ms.

rise_p and rise_n each drive a kit buffer. The maximum time step is 0.2 us.
It was 50 ns at first, which resolves the output edges, and 0.2 us gave the
same figures; the step was raised once the blocks were drawn, to keep CI's
core time.

=================  ==================================================
Figure             Rule
=================  ==================================================
i_na               supply current of the block and its ib unit, averaged
                   over each of the four sine periods, the largest
lag_us             fall of rise less the peak of its node, over the ten
                   half-sines, the one closest to a limit of -300 or +100
lag_early_us       the earliest of the same falls
lag_late_us        the latest of the same falls
spurious_edges     every edge of rise_p and rise_n beyond one rising and
                   one falling edge in each half-period of its node, plus
                   every edge of the other output in that half-period,
                   plus every edge during hold
plateau_fall_us    fall of rise_n less the time n reaches the plateau
=================  ==================================================

Results
-------

Figures from ``signoff sim signoff/solflip.toml pkd --corner CORNER`` on
the cell as committed with these notes. The current includes the 4.5 nA unit
(3.5 nA at slow_cold, 6.1 nA at fast_hot).

===========  ======  ==========  ==========  ========  ==========
Corner       i (nA)  lag early   lag late    spurious  plateau
                     (us)        (us)                  fall (us)
===========  ======  ==========  ==========  ========  ==========
typical      12.1    -49         +2          0         78
slow_cold    9.2     +19         +41         0         150
fast_hot     17.6    -150        -59         0         46
===========  ======  ==========  ==========  ========  ==========

Ten mismatch samples at fast_hot, run from a copy of signoff/solflip.toml
with ``samples = 10`` on the three pkd rows, all met the rows.

==============  ===============  =======
Figure          Range            Sigma
==============  ===============  =======
i (nA)          16.1 to 18.0     0.6
lag early (us)  -226 to -111     36
lag late (us)   -71 to -22       13
spurious        0                0
==============  ===============  =======

The early side at fast_hot is the tightest margin, about two sigma from
-300 us, and the current has 2 nA left at fast_hot.

The waveforms were read at every corner. h tracks x about 170 mV below it,
and after a peak it moves by less than 5 mV until the other node resets it.
On the plateau h creeps up by about 5 mV in 2 ms while o decays, so rise_n
falls once and stays low. While a node is low, its o node stays below 70 mV
and its h stays reset.

Design notes
------------

**Slow sense node.** In the first cut rise fell 150 to 180 us after the
slope threshold was reached. r had to fall from vrec to mid-rail against a
net current that grows only as the charger current fades, and the first
inverter had l=8 gates on it, about 60 fF. The first stage now pulls down
through a bias unit so that it trips near vrec, and its gates are small.

**Channel length.** A 40 um sink has no model (the kit bins end at 20 um), so
the sinks are l=20 devices.

**Early fall at fast_hot.** With a 0.9 nA reference the fall at 0.8 V came
316 us before the peak at fast_hot, because the reference follows the bias
(6.1 nA against 4.5 nA) while the MIM capacitance is low. At 0.63 nA the
corners met the window (-218 us at fast_hot, +23 us at slow_cold), but one
of four mismatch samples at fast_hot fell 311 us early. The copy against the
charger was the weakest match (w=0.42 l=2). Those devices are now w=0.84
and the reference is 0.47 nA, which moves every corner about 60 us later.

**Initial state.** The operating point leaves h wherever its high impedance
puts it, near vrec in the first runs, so the first half-period was missed.
The testbench resets the block with a 50 us hold at the start, as the
sequencer's reset does.

**Testbench counting.** ngspice's ``compose`` reads ``1 -1`` as the
expression 1 - 1, so node codes are 1 for p, 2 for n and 0 for hold.

**Probe currents.** Zero-volt sources added in series with the charger and
the sink gave point values off by up to nA under the trapezoidal method, so
device currents (``@m...[id]``) were used while sizing.
