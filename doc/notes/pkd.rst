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

**Drop after the catch-up.** After every flip the new high node starts near
1 V against an empty h, and the charger slews h at about 2.7 mV/us with the
pair steered wholly to the x side. Where h reaches its balance, about 170 mV
below x, the OTA's a and c nodes swing back from their rails at nA currents:
h overshoots, o falls to 30 mV, the charger turns off, and rise drops until
x has risen past h again. A window run at typical outside CI, with its save
list widened to the n side's nodes (commit 2439c6a, drawn blocks extracted),
shows rise_n low from 1466 to 1545 us, 415 us after hold fell, while n still
rose at 0.27 mV/us; with the whole-IP benches' device bypass the drop lasts
102 us. CI's start run at typical (same commit) shows drops of 23 and 38 us,
and its windows at slow_cold and fast_hot show none. The idle trigger is
armed after every flip until a diode conducts, so a drop of 16 quiet cycles
(150 us at the drawn ring's 107 kHz) would start a flip in mid-rise, against
the current. The block is unchanged; the sequencer ignores rise for 127
cycles after each flip (doc/notes/sequencer.rst). The pkd bench's flip, after
which n rises at 0.5 mV/us, twice the window's slope, shows no drop
(pkd_spurious is 0 at every corner in Run F).

**Testbench counting.** ngspice's ``compose`` reads ``1 -1`` as the
expression 1 - 1, so node codes are 1 for p, 2 for n and 0 for hold.

**Probe currents.** Zero-volt sources added in series with the charger and
the sink gave point values off by up to nA under the trapezoidal method, so
device currents (``@m...[id]``) were used while sizing.

Layout
------

``layout/pkd.py`` draws one pkd_side with its spines toward the middle and
places it twice, the second copy mirrored about a vertical axis, so xsp and
xsn are exact mirror images. Each side also holds one of the top cell's two
bias diodes (xmb1, xmb2), drawn as a second finger beside its tail xmt. The
cell is then flattened. The shared nets (vss, ib, vrec, hold) run straight
across the axis, and p and n cross over there, one in metal 1 and the other
in metal 3. netgen flattens pkd_side and matches 72 devices after merging.

The short testbench ``benches/pkd_peak.sp`` feeds one 1.5 V half-sine (vdd
at slow_cold) on p and then one on n, after a 100 us reset, and prints the
fall of each rise output less the peak of its node. ``signoff/pkd.toml``
bounds the one nearer a limit like pkd_lag (-300 to +100 us), and the deck
also prints the edge count (extra_edges, 0 at every corner). A corner takes
40 to 65 s.

=========  =========  =========
Corner     extracted  schematic
=========  =========  =========
typical    +17.8 us   -1.6 us
slow_cold  +63.9 us   +35.8 us
fast_hot   -48.1 us   -61.5 us
=========  =========  =========

After the peak h holds within 5 mV until the other node resets it. It creeps
up rather than down, by 2.6e-3 mV/us at fast_hot and 2e-4 mV/us at
slow_cold, both from the extracted block.

Design notes
~~~~~~~~~~~~

**Wiring on r.** The first floorplan ran r through five channels and a
full-height spine, 18 fF where the schematic had estimated 2 fF, and the
slow_cold lag moved from +36 to +92 us. Capacitors added to the schematic one
net at a time showed why. r sets the fall of rise at about 1.6 us per fF at
slow_cold, while d, o and c together cost about 0.13 us per fF. r now stays
in one channel. The copies drop r from the charger row, and the sink xmk1 and
the switch xmks are drawn with their gates below (a new drawer method,
``fingers_flipped``), so that their r terminals rise into the same channel
as the buffer gates. The r track also lies at the bottom of that channel,
with a single neighbour. r carries 6.0 fF and the lag is +64 us.

**Ties.** NMOS rows about 45 um wide with a tie at each end broke LU.2 in
Magic. Each row now has a tie in the middle as well, which split the 40 um
xmk pair into xmk1 and xmk2. A second well tie in row 2 was at first left
out of the well, which broke diff/tap.10.

**Vias of one net 0.32 to 0.40 um apart.** The drawer bridges two drops of
the same net only when they are less than 0.32 um apart. At 0.32 to 0.40 um
it places two vias whose metal 1 stubs stand 0.06 um apart (m1.2). The
devices were moved apart.

**End of a track.** A via at the very end of a metal 2 extension had
0.075 um of enclosure (m2.5). The extensions now run 0.3 um past the via.
