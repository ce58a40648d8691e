Attempt 1: trigger wait halved
==============================

The trigger fires once cond has been low for 16 clock cycles after a conduction. For this attempt the
wait was halved to 8 cycles (QUIET_CYCLES = 8 in the sequencer), so at 125 kHz the flip starts about
65 us earlier. The node has had less time to fall from vrec, so the flip starts from a higher V_before,
ends earlier and leaves the node further below zero, and conduction returns sooner.

Run
---

The window at slow_cold with R_L = 100 kOhm, on transistors with the active diode extracted and every
other block as a schematic, the design state "window preset from the model's steady state" of the
record in "Net charge at R_L = 100 kOhm, slow_cold":

.. code-block:: sh

   signoff sim signoff/solflip.toml window --corner slow_cold --at rl=100e3

with QUIET_CYCLES = 8. The attempt was recorded with commit c582e9c.

============================  ==========  =========================================
Quiet wait                    q_cl_nc     Run
============================  ==========  =========================================
16 cycles (the design)        -7.5        the window above, unchanged
8 cycles                      -6.7        the window above with QUIET_CYCLES = 8
============================  ==========  =========================================

Both figures are transistor figures.

Why the row stays negative
--------------------------

The shorter wait gains 0.8 nC, and the row needs 7.5 nC. The wait is only a small part of what keeps
conduction late. With ideal switches and diodes ("Attempt 3: ideal switches and diodes") the same
change gains 0.63 nC (−3.84 nC with the 16-cycle wait and −3.21 nC with 8, flip ending 416 and 352 us
after the crossing), and dropping the wait altogether still leaves −2.78 nC. What is lost is set by
the flip's 66.7 % and by how late the loaded motional current brings the node back to vrec, not by the
trigger.

A shorter wait also weakens the guard against a chattering cond (design review finding 5), so the
design keeps 16 cycles.
