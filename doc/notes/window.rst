Window bench notes
==================

Preset of the motional branch
-----------------------------

The first window deck preset the inductor current and the C_m voltage with a current source across L_m
and a voltage source in series with C_m, both stepping to zero at 1 ns. With the whole IP in the deck
the first time steps stalled ("Timestep too small" at 2e-17 s), even when the steps were moved to
0.5 us. The transducer alone ran. The deck now starts from initial conditions (uic) with ic= on L_m and
C_m, and ``solflip.transducer`` writes the C_m voltage (vcm0) instead of the step. The blocks start from
rest 0.5 ms before the crossing.

Spikes in the pass-device current
---------------------------------

The first typical run flipped in order with 67% efficiency but read sequence_ok = 0 and an onset at the
end of the flip. Switching edges couple spikes of 50 uA for about a nanosecond into both pass devices,
and the rules tested single samples against 100 nA and 1 uA. The held-off rule now takes each diode's
charge over the flip (below 0.1 nC), and the onset needs 1 uA averaged over 10 us.

Time reversal in the co-simulation
----------------------------------

At fast_hot the window and start runs stopped with "time reversal in Icarus Shim VPI": at a clock edge
that moved hold, the co-simulator had advanced 0.5 ns past the time point that the analog solver then
accepted, and ngspice counts the message as an error, which voids the run. Declaring the model
irreversible alone did not help, and longer bridge delays made it worse (42 messages). With the
sequencer's outputs 10 ns behind the clock edge (d_cosim delay) the fast_hot run was clean, and so
were all runs of the CI that followed. The first window on the extracted macro at fast_hot then met one
reversal of 0.47 ns at 748 us, inside the flip, after the run had reached its end. With the outputs 30 ns
behind the edge the same deck ran clean (5.3 min of CPU) and read 67.27 % with the sequence in order, so
every whole-IP bench now takes 30 ns, still far inside the 4 us half-period of the clock.

Early flip in the start bench
-----------------------------

The start bench first released en 2 us into the run, as the window does. The blocks start from rest,
and cond_p stayed high until 4.3 us while the comparator's bias came up, so the sequencer saw a
conduction and fired a regular flip at 147 us, far from the peak (33% of a 1.3 V swing, then a second,
idle flip). en now rises at 50 us, after the blocks settle, which is what the system's power-good does.
The window keeps 2 us because p conducts from its start.

Gear in the whole-IP benches
----------------------------

Gear integration removes the ringing of the sense currents, but with the sequencer in Icarus it made
ngspice retract time points that the co-simulator had passed, so the whole-IP benches stay on the
trapezoidal rule and the reverse charge is netted over bins instead.

Clock runts from trapezoidal ringing
------------------------------------

Reading the window's clock after the active diode was drawn showed short extra pulses: about 0.1 us
after a falling edge the clock went high again for 0.06 us, four to eight times a run, on the schematic
too. The sequencer counts every such pulse as a clock edge, and one that fell inside the flip left
sequence_ok at 0 on the schematic at typical. The pulses were single time points. The kit buffer's
output node has no load in the bench (the sequencer is in Icarus), and after an edge the trapezoidal
rule made it swing from rail to rail between points. The ro bench, at 20 ns steps, never showed them.
A 0.5 us maximum step changed nothing, and 0.1 us cut them to one or two a run. The whole-IP benches now
damp the trapezoidal rule (xmu = 0.4) and step at most 0.1 us, and the start bench at typical showed
none.

The runt count had missed them. It counted rising-edge intervals under a quarter of the median period,
and an extra pulse early in the low phase splits the period into two long parts (4.5 and 3.8 us). The
count now takes every phase between successive crossings of mid-rail, rising or falling, and a phase
under a quarter of the median is a runt. A pytest case plants the pulse that the window showed.

Solver settings for CI's core time
----------------------------------

A window run costs about 500 Newton iterations a clock cycle, so its time follows the cycles simulated,
not the maximum step: at typical 0.5 us took 476 s of CPU against 464 s at 0.1 us, with half the points
and two and a half times the rejected ones. The step stays at 0.1 us. The whole-IP netlist has 3273
equations, and 70 % of the time went into evaluating the transistors. Device bypass (a transistor whose
terminals moved less than the tolerances keeps its last evaluation) and the KLU solver cut the run at
typical to 282 s and then 228 s (each alone, outside CI, on the drawn blocks), with flip_eff_pct 67.39
against 67.39, q_cl_nc −0.426 against −0.428 and q_rev_nc 0.0253 against 0.0256.

Bypass was first set for every bench of signoff/solflip.toml, and three block benches went wrong: the
lone bias cell took 134 to 300 us to start instead of 1 to 8 us (bias_startup), the peak detector gave two
spurious edges at typical, and the regulator's loop found no unity-gain point. Near zero current a
transistor's change stays under the tolerances, so bypass holds a start-up circuit where it is. The
option is therefore set in benches/whole_ip.inc alone (window, start and the idle run). In Run E, CI's
run on commit 1de2064, the seven windows read within 0.17 nC and 0.01 points of Run B, the start bench's
first flip within 10 us, and the idle draw at typical 213.72 nA against 213.78 nA without bypass. The
largest move is the loaded charge at slow_cold, from −8.19 to −8.35 nC, which is the pending row. The quiescent and ro benches take KLU
without bypass: with bypass the quiescent power read 0.706 uW at fast_hot against 0.681 uW.

ngspice lowers trtol, the factor on its truncation-error estimate, from 7 to 1 in any deck that holds
an XSPICE device, and the whole-IP decks hold the sequencer's d_cosim instance and its bridges. The
bridges put a breakpoint on every digital edge, so the tighter estimate buys nothing at the logic and
only shortens the steps on the transistors' slow ramps. The window, start and idle decks therefore
``set xtrtol=7``, ngspice's default for analog decks. Outside CI, ``signoff sim signoff/solflip.toml
window --corner typical`` (three windows with their block runs) took 2112 s of user time against 2389 s,
each window's transient 578 s against 698 s of real time. flip_eff_pct read 67.248 against 67.246 %,
q_cl_nc -0.4307 against -0.4293 nC, q_rev_nc 0.0253 against 0.0251 nC, trigger_lag_us 197.8 against
197.1, with one flip, no overlap and no runt in each. The median clock period moved from 7.98 to
8.00 us (clock_khz 125.27 against 125.00), since the edges are placed a little more coarsely.

The window on the macro
-----------------------

Under ``signoff/solflip_core.toml`` the bench runs as ``benches/window.py --macro --tail-us 500`` and must
simulate the macro's extraction. signoff puts the extracted solflip_core in the run's netlist
(``cells.spice``), and ngspice keeps the first definition of a subcircuit, so a deck that also read
``cells/solflip.spice`` would still run the extraction, but only by that rule. The bench does not lean on
it. With ``--macro`` it requires exactly one solflip_core in the netlist, requires that it instantiates
no leaf (a flat extraction holds kit devices and capacitors only), and takes the testbench body's include
of ``cells/solflip.spice`` out of the deck. Without ``--macro`` it requires that the netlist holds no
solflip_core. In the run folder of the first macro run at typical, ``cells.spice`` holds one flat
solflip_core of 883 kit devices and the wiring capacitors, and ``window.sp`` no other definition of it.

The first macro run stopped in its idle block run at 2 ns ("Timestep too small", under KLU), where the
Sparse solver ran it and read 220 nA against 212 nA on the leaves. The idle run feeds only the model's
net charge, which a run of the flip alone does not compare, so the macro's bench leaves it out, as both
leave out the regulator's run. The macro's own window runs under KLU (5.4 min of CPU at typical against
about 7 with Sparse, outside CI).
