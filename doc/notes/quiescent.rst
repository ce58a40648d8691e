Quiescent bench notes
=====================

The quiescent bench runs the whole IP with the piezo at rest and the sequencer as synthesized kit cells
in transistors, so the sequencer's own idle current is in the figure. The power is only a result while
the sequencer is shown idle, so the deck counts every edge of hold and of the 17 switch drives after
reset (edges), and the row quiescent_idle holds that count at zero at every corner.

Sequencer upset by the integration
----------------------------------

With the first deck's 0.5 us maximum step, hold and the switches pulsed with both cond inputs low:
twice at typical and about 50 times at slow_cold and fast_hot in 600 us. The same gate-level netlist
stays idle in Icarus. Probing the registers (the netlister now keeps the RTL names, such as quiet0 and
sync_p0) showed the two-stage synchronizers, the quiet counter and hold all changing at the same
instant, at a clock edge, with both cond at 0 V. No clocked capture can do that, so the cause is
numerical. A step hundreds of times longer than the cells' edges lets Newton settle each latch in either
of its states.

A 20 ns maximum step was not enough at fast_hot under the sign-off's settings: every node rang point to
point at about 0.1 uV under the trapezoidal rule, and at 130.7 us one clock edge flipped nine registers
at once (23 edges and 3.6 uA in 200 us, against 1.66 uA idle). The deck now integrates with Gear at a
20 ns maximum step, and the same run shows no register edge at all.
