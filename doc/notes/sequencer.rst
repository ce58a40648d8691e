Sequencer bench and flow
========================

Design failures met while the sequencer's own bench and its flow were built, with their cause and fix.

mode entered without a synchronizer
-----------------------------------

mode comes from the system with no relation to clk and was taken straight into both the first phase and
sshc at the trigger. A change near that edge could leave phase at 0 with sshc low, which runs the four
shares and the short and then stops without the returns. mode now passes two flip-flops like cond and
rise, so a change takes effect two clock cycles later. The bench sets mode ahead of the synchronizer in
its "set just before the trigger" case.

Bench failures
--------------

- The reset's own change from unknown to 0 at 1 ns was reported as an output moving away from a clock
  edge on the gate level, because the edge check also ran while en was low. Edge checks now run only with
  en high, and outputs with en low are checked on their own.
- With the fault in, a flip already running was taken as the expected one, which shifted every phase
  check after it. The checker now waits for hold to rise.
- Icarus pads the strings of a ternary to one width and refuses a ternary that mixes a plain string with
  ``$sformatf``. Such messages are built with if and else.
- An empty SIGNOFF_DIR made the command bench write into the project root. An empty value is refused.
- With the RTL and a clock stopped through the whole time that en is low, the outputs stay unknown,
  because the asynchronous reset needs an edge of en. The gate level resets in the same case. The reset
  test keeps the clock running through reset, as the ring oscillator does.

Flow failures
-------------

- ``report_worst_slack -corner`` is refused by this OpenSTA, which works in scenes. The worst path of each
  corner is taken with ``find_timing_paths -scenes``.
- ``-path_group {gated clock}`` was split into two group names. It is passed as a list.
- A stand-alone OpenROAD script stopped at ``read_verilog`` with no technology read. The platform's
  technology and cell LEFs are read first.
- The flow takes the SDC's first period as picoseconds for ABC, so 5000 ns would have been mapped for
  5 ns. ABC_CLOCK_PERIOD_IN_PS is set to 5000000.

Blanking after a flip
---------------------

The peak detector's rise dropped in mid-rise after a flip, at the end of its hold capacitor's catch-up
(doc/notes/pkd.rst): 79 us in a window run at typical, 102 us with device bypass, while the idle trigger
was armed and 16 quiet cycles last 150 us at the drawn ring's 107 kHz. A drop a few cycles longer would
have started a flip in mid-rise, against the current. The sequencer now ignores rise_p and rise_n for 127
cycles after each flip, with a 7-bit down-counter loaded while hold is high; cond is not blanked. The drop
ends within 500 us of the flip at 1.5 V and, by the catch-up's slew, about 600 us at 1.8 V and sooner at
1.2 V. The next peak comes 5 ms after the flip. On the resized ring (extracted; ``signoff sim
signoff/solflip.toml ro`` with 10 mismatch samples at each corner, and ``signoff sim
tools/crossings/crossings.toml ro``) 127 cycles last:

=========================================  =========  =========
Case                                       Clock      127 cycles
=========================================  =========  =========
typical                                    125.3 kHz  1.01 ms
fastest at 1.5 V (a typical sample)        139.9 kHz  0.91 ms
fastest at 1.8 V (a fast_hot sample)       154.1 kHz  0.82 ms
fastest at 1.2 V (fast_hot_low crossing)   193.5 kHz  0.66 ms
slowest (a slow_cold sample)               91.5 kHz   1.39 ms
=========================================  =========  =========

So 127 cycles cover the drop with about 390 us to spare at 1.5 V and 220 us at 1.8 V, and by 56 us
even if the drop at 1.2 V were as long as at 1.8 V.

After reset nothing is blanked, so the start from rest is as before. Case 10 of the bench drops rise_n
for 30 cycles inside the blanking and lets rise_p fall inside it, and expects no flip from either, then a
flip 18 cycles after the first fall past the blanking; the sequencer as it was fails the first two. The
idle cases of 7 now wait out the blanking, and the model loop's checker counts a rise's fall only past it.
