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

A 20 ns maximum step was not enough under the sign-off's settings. At fast_hot one clock edge at
130.7 us flipped nine registers at once (23 edges in 200 us, 3.6 uA against 1.7 uA idle), and the same
happened under Gear integration, with a tighter truncation tolerance (trtol=1) and with a charge
tolerance of 1e-16 or 1e-18 C, at one corner or another. In every case the clock edge came from the ring
oscillator inside the circuit, so the integrator had no breakpoint on it and crossed it in a step of 1 to
20 ns, far longer than the flip-flops' internal nodes. The same netlist clocked by a pulse source through
a kit buffer stayed idle, because the source's corners are breakpoints.

The deck therefore passes the oscillator's clock to the sequencer through an adc/dac bridge pair and a
kit buffer. The bridge re-times the oscillator's own edges (1 ns delay and edges), so each becomes a
breakpoint. The core's clk output keeps a kit buffer as its load. With this, and a 20 ns maximum step,
no register moves at any corner (edges = 0), and the bench prints the clock at both ends
(clock_khz, sequencer_clock_khz). The extra buffer adds its own switching current to the figure.

The step was later raised to 100 ns, with the KLU solver, to keep CI's core time. Since every clock edge
is a breakpoint, the step only spans the quiet logic between edges. At typical 100 ns read 0.3658 uW
against 0.3669 uW at 20 ns, in 3148 time points against 10953 and 234 s of CPU against 724 s; at fast_hot
and slow_cold it read 0.681 and 0.215 uW, with no edge at any corner (each run alone, outside CI, on the
drawn blocks). 200 ns read 0.393 uW at typical and was not taken. Device bypass read 0.706 uW at fast_hot
against 0.681, so this bench runs without it.

=========  ======  ==========
Corner     edges   p_uw
=========  ======  ==========
typical    0       0.365
slow_cold  0       0.214
fast_hot   0       0.668
=========  ======  ==========

Figures from CI's run of ``signoff run signoff/solflip.toml`` on the schematics, with the peak detector
in place.

Element order
-------------

When the diodes' outputs and the regulator left solflip_core on pins of their own, their zero-volt sense
sources moved from inside the core to the testbench. Written ahead of the core's instance, the same
circuit ran for over 20 minutes of CPU at typical without finishing, against 4 minutes before. Written
right after it, where the core's expansion had held them, the run took 3 min 56 s and read 0.37485 uW
with no edge, the figure of Run G (``signoff sim signoff/solflip.toml quiescent --corner typical``,
outside CI). KLU's pivots follow the element order, and this bench, with its kit-cell latches at a 100 ns
step, is sensitive to them. The whole-IP decks keep the sources after the core as well.
