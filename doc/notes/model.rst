Real-number model
=================

Design failures met while the model and its benches were built, with their cause and fix.

Diode chatter hung the model
----------------------------

The first bridge turned a diode on when |v_peh| passed vrec by the offset and off again as soon as it
fell below vrec plus the forward drop. At typical the block runs give an offset of 12.5 mV and a mean
drop of 20.8 mV, so between the two levels the diode switched on and off at every step. cond chattered,
the sequencer never saw 16 quiet cycles, no flip came, and the harness, which counted flips, ran for ever.
The diode now stays on while the motional current flows its way, and the harness stops with ``$fatal``
after 250 drive periods whatever happens.

Steady state was never reached
------------------------------

The first criterion compared each flip with the one two flips earlier, within 20 uV. The trigger falls on
the clock grid (8 us), which slides against the 10 ms drive period, and the piezo node falls at about
50 uV/us after the crossing, so V_before scatters by a few tenths of a millivolt from flip to flip for
ever. The criterion now takes means over eight flips against the eight before, within 50 uV, and the
reported flip figures are means over four periods.

An unknown hold stalled time
----------------------------

hold is unknown until the sequencer's first clock edge. The step was chosen with ``hold ? fine : coarse``,
which gives 0 for an unknown hold, so the model stepped by zero at 2 ns for ever. The sequencer bench
found it. The step now takes hold as high only when it is 1.

Comments after a value
----------------------

A parameter line such as ``leak_na 1 # note`` stopped the model as unreadable, although ``#`` starts a
comment. Everything from ``#`` on is now dropped before the line is read.

The block-run error check took figures for errors
-------------------------------------------------

The runner searched each ngspice log for "error" in any case, and the regulator's figure error_pct
matched. It now looks for ngspice's own ``Error:`` lines, an interrupted simulation and failed measures.

The first model fault was not caught
------------------------------------

The first planted fault left the bootstrap capacitor out of the ka switch. The loops run then read 37 Ohm
at typical against 28.6 Ohm, because the precharge device still lifts the gate to about vrec and the
switch's body follows its lower terminal. Shares still settle in a few microseconds, so the power ratio
hardly moved. The fault was replaced by a plain switch whose PMOS takes the NMOS drive, which the loops run
reads as 1.2 mA of off-leakage and the model as flying capacitors drained between flips (p_ratio 0.95).

The window made no flip in a fresh clone
----------------------------------------

The window's own deck named the sequencer for d_cosim by the project's absolute path. ngspice lowercases
the strings of a .model line, and the clone's temporary folder had capitals, so Icarus could not open
the sequencer, no flip came and every window row failed; in the working copy, whose path is lowercase,
all was well. The deck now reaches the project through a link named ``root`` in its run folder.

The model's net charge read 4.5 nC low
--------------------------------------

At slow_cold with R_L = 100 kOhm the model gave −12.0 nC of net charge within 2 ms, where the transistors
gave −7.5 nC, although the flip efficiencies agreed within half a point. A trace of the model beside the
transistor window showed the flip starting 374 us after the zero crossing instead of 195 us. The diode
held |v_peh| one drop above vrec (23.3 mV at slow_cold) and turned on at one offset above it (16.1 mV),
so a diode that had just turned off at the current's zero turned on again in the next step, and kept
doing so until the node had fallen 7 mV, about 180 us later. cond fell that much later, the flip started
late and from a lower V_before, and conduction returned at 1.73 ms instead of 1.66 ms. A diode now turns
on only while the motional current flows its way. The flip then starts at 184 us, conduction returns at
1.654 ms, and the net charge is −6.2 nC before the IP's own draw. The runs were the window at slow_cold
with R_L = 100 kOhm (``signoff sim signoff/solflip.toml window --corner slow_cold --at rl=100e3``) and
the model on that run's parameters.
