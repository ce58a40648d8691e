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
