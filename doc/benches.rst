Bench rules
===========

The figures of the window, start and ro benches are computed by ``solflip/measure.py`` from the
waveforms that their decks write. Each rule is stated here once. The window and start decks share their
circuit, ``benches/whole_ip.inc``.

Window
------

The window is a command bench (``benches/window.py``). It first makes the model's block runs at the
corner and runs the model to its steady state with vrec held at the corner's vdd (doc/model.rst). The
IP's idle draw for the model comes from a light run of the same testbench body with the piezo at rest
(``benches/idle.sp``, the sequencer in Icarus, 120 to 160 us after en rises at 50 us), because the
quiescent bench's kit-cell sequencer costs minutes of CPU even at its 100 ns step. It reads 212 nA at
typical against 254 nA from the quiescent bench with the kit cells over 30 to 70 us, and it prints no
figure if hold rises in its span. The model bench takes the same run. A row may set rl or vref_level, which reach the deck as parameters. The
transistor run then starts 0.5 ms before the zero crossing of the motional current, with the transducer,
C_peh and the flying capacitors at the model's state there, leakage included, and the p-side diode
conducting. It ends 3.5 ms after the crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - zero crossing
     - first falling crossing of i(vmotional) through zero
   * - q_cl_nc
     - net charge into C_L from the crossing to 2 ms after it
   * - q_rev_nc
     - the larger of the two diodes' reverse charge over the same 2 ms, netted over 10 us bins before the
       negative bins are summed, because the sense currents ring point to point under the trapezoidal rule
   * - flips
     - number of intervals with hold above vdd/2
   * - v_before_v, v_after_v
     - v(p) − v(n) where hold rises and where it falls
   * - flip_eff_pct
     - 100 × |v_after| / |v_before|
   * - flip_eff_net_pct
     - the same with the motional charge that flows into p during the flip taken off v_after, as if it all
       stayed on C_peh (v_after − Q/100 nF). About 3 nC flows during the 288 us flip, which is 2 points.
       Part of that charge arrives during the shares and goes on to the capacitors, so the figure
       overstates the correction: the model with ideal blocks reads 65.4 %, not 66.7 %
   * - model_flip_eff_pct, model_flip_eff_net_pct
     - the same two figures from the model at the corner, means over the p-side flips of four steady
       periods
   * - model_error_pp
     - \|model_flip_eff_pct − flip_eff_pct\|, printed only when the transistors flip
   * - model_q_cl_nc
     - the model's net charge into C_L over the 2 ms after the next p-side zero crossing of its steady state,
       at the same R_L, less the IP's idle draw from its idle run (benches/idle.sp)
   * - model_charge_error_nc
     - \|model_q_cl_nc − q_cl_nc\|, printed only when the transistors flip
   * - q_reg_nc
     - charge drawn by the regulator (divider, OTA and shunt) over the whole run, through its own sense
       source in solflip_core
   * - idle_triggers
     - flips before which neither cond was high at any time since the end of the previous flip (or the
       start of the run)
   * - clock_runts
     - runts of the sequencer's clock over the run, by the rule of the ro bench below
   * - trigger_lag_us
     - rise of hold less the crossing
   * - sequence_ok
     - every switch group inside the flip in the order of the polarity, each closed for 2.5 to 3.5 clock
       periods and spaced by 3.5 to 4.5, no group outside the flip, and less than 0.1 nC through each pass
       device over the flip
   * - overlaps
     - number of times that switches of two different groups are closed together
   * - onset_ms
     - first time after the flip that the other diode carries 1 uA averaged over the next 10 us, less
       the crossing
   * - works
     - exactly one flip, sequence_ok, v_after of the opposite sign to v_before, an onset within the run,
       and positive net charge into C_L over the whole run after the crossing

Flip on the macro
-----------------

In ``signoff/solflip_core.toml`` the same bench runs as ``benches/window.py --macro --tail-us 500``
(bench flip_macro). The block runs and the model take the leaves as before, each leaf's own extraction.
The transistor run then takes solflip_core from signoff's netlist alone: the bench checks that the
netlist holds exactly one solflip_core, that it instantiates no leaf (so it is the flat extraction of the
macro), and it drops the testbench body's own include of ``cells/solflip.spice`` from the deck. In the
whole-IP configuration it checks the opposite, that the netlist holds no solflip_core, because ngspice
keeps the first definition of a subcircuit and an extraction there would quietly replace the schematic.

The run starts 0.2 ms before the crossing (``--lead-us 200``) and stops 500 us after the end of the flip
that the model predicts (its flip_end_us, from the crossing to the fall of hold), because the row judges
the flip alone. The whole-IP windows keep their 0.5 ms lead, which shows a flip fired by an early fall of
cond. The flip's figures follow the
window's rules above. No q_cl_nc, onset or works is printed, and:

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - q_rev_nc
     - the larger of the two diodes' reverse charge from the crossing to the end of the run, binned as in
       the window
   * - run_after_flip_us
     - end of the run less the fall of hold; a flip still running at the end gives no figure at all

Start
-----

The run starts from the transducer's open-circuit steady state 1 ms before a positive peak of
v(p) − v(n), with the flying capacitors empty, C_L at vdd and R_L open. en rises 50 us into the run, once
the blocks have settled from rest (2 us in the window, where p conducts from the start). The presets come from ``python3 -m solflip.transducer``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - first_flip_ms
     - rise of hold, from the start of the run; not printed when there is no flip
   * - flip_after_peak_us
     - rise of hold less the instant of the largest |v(p) − v(n)| before it
   * - onset_ms
     - first time after the first flip that the other diode carries 1 uA averaged over the next 10 us
   * - flips_before_onset
     - flips that start before that onset, the first included
   * - clock_runts
     - runts of the sequencer's clock over the run, by the rule of the ro bench below
   * - works
     - the first flip reverses v(p) − v(n), the other diode's onset follows with no flip between, and the
       net charge into C_L from the onset to the end of the run is positive

Clock
-----

The ro bench writes the clock at the sequencer's input (the output of its kit buffer) over at least 500
cycles, counted from 20 us, once the supplies have ramped up (10 us) and the ring has started. A runt is a phase between successive crossings of vdd/2, rising or falling, shorter than a
quarter of the median phase (short_phases), or an excursion that leaves a quarter of the swing from one rail and returns to it
without reaching three quarters (partial_pulses). runts is their sum, so one runt can count twice.
