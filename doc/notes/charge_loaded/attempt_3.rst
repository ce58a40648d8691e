Attempt 3: ideal switches and diodes
====================================

This attempt removes every loss that a block design could remove: ideal diodes with no drop, offset,
delay or reverse charge, ideal switches with no resistance, leakage or injection, and no idle current.
What is left is the flip itself and the loaded transducer. It was done two ways, by an ideal-switch
calculation of the loaded Van Dyke transducer and by the model with ideal blocks, and both leave the
row negative with four flying capacitors.

Ideal-switch calculation
------------------------

``python3 -m solflip.ideal_charge`` solves the loaded Van Dyke transducer with the constants of
solflip.transducer (C_peh 100 nF, C_m 5.3 nF, L_m 478 H, R_m 30 kOhm, 100 Hz, 1.5 V open-circuit
amplitude) and 100 nF flying capacitors:

.. list-table::
   :header-rows: 1

   * - Element
     - Equation
   * - motional branch
     - L_m di/dt = A sin ωt − R_m i − v_cm − v_peh, C_m dv_cm/dt = i
   * - node, diodes off
     - C_peh dv_peh/dt = i, or (C_peh + C_fly) dv_peh/dt = i while a share or return is closed
   * - short
     - v_peh = 0
   * - diode
     - turns on where |v_peh| reaches vrec with i flowing its way and pins v_peh at ±vrec; the excess
       charge goes to C_L until i crosses zero
   * - C_L
     - vrec held at 1.2 V while the steady state builds; from the zero crossing on,
       C_L dvrec/dt = i_diode − vrec/R_L with C_L = 10 uF and R_L = 100 kOhm, as the window starts

A flip at one instant applies the ideal share and flip of the transducer module. A timed flip runs the
sequencer's phases at the clock: N shares, the short and N returns, four cycles each, every switch
closed for the middle three cycles, and the motional current keeps flowing throughout. Each time step
(at most 4 us) is the exact matrix exponential of the linear network, so the step only sets how closely
a diode's turn-on is found. The transducer starts from its open-circuit swing and is driven half period
after half period until the net charge repeats within 0.1 pC and V_before and V_after within 1 uV
(about 70 half periods). The figure is the charge into C_L over the 2 ms after the next zero crossing of
the motional current that ends a conduction.

==============  ====  =========================================  ===========  ==========  =========
Case            N     Flip, from the zero crossing to its end    flip_eff %   onset ms    q_cl_nc
==============  ====  =========================================  ===========  ==========  =========
instant_4       4     at the crossing, instantaneous (0 us)      66.67        1.57        -2.40
flip_4          4     36 cycles at 125 kHz (288 us)              67.15        1.58        -2.78
wait_flip_4     4     16-cycle wait, 36 cycles at 125 kHz        67.26        1.61        -3.84
                      (416 us)
wait8_flip_4    4     8-cycle wait, 36 cycles at 125 kHz         67.21        1.59        -3.21
                      (352 us, attempt 1)
wait8_200k_4    4     8-cycle wait, 36 cycles at 200 kHz         66.88        1.58        -2.60
                      (220 us, attempt 2)
instant_8       8     at the crossing, instantaneous (0 us)      80.00        1.22        +12.00
flip_8          8     68 cycles at 125 kHz (544 us)              81.60        1.28        +10.25
wait_flip_8     8     16-cycle wait, 68 cycles at 125 kHz        81.73        1.34        +8.23
                      (672 us)
==============  ====  =========================================  ===========  ==========  =========

The onset is where conduction returns, after the crossing. flip_eff is |V_after|/|V_before| and reads
above N/(N + 2) in a timed flip because motional charge arrives during it (design review finding 15).
The loaded motional current peaks at 57.4 uA, as design review finding 1 gives for 1.2 V. Holding vrec
through the 2 ms instead, as the model does, gives 0.05 nC less (−2.45 nC for instant_4).

``python3 -m pytest tests/test_ideal_charge.py`` checks the calculation against known answers: the
open-circuit swing of 1.5 V repeats after a period, a flip in picoseconds gives the ideal share, a steady
half period's diode charge is its motional charge less C_peh·vrec·(1 − N/(N + 2)), the load takes
24 nC, and the four-capacitor figures stay at −2.40 and −3.84 nC.

The earlier hand figures
~~~~~~~~~~~~~~~~~~~~~~~~

The design review's hand calculation gave lower figures, and the calculation above does not reproduce
them:

=============================================  ====  ============  ==============
Flip                                           N     hand, nC      script, nC
=============================================  ====  ============  ==============
at the crossing, instantaneous                 4     −4.0          −2.40
16-cycle wait and 36-cycle flip (416 us)       4     −7.1          −3.84
17-phase flip, 544 us (672 us with the wait)   8     +0.7          +10.25, +8.23
=============================================  ====  ============  ==============

The hand calculation's working was not kept, so where it differs cannot be shown. Its −4.0 nC "at best"
is close to what the script gives for a flip that ends 416 to 432 us after the crossing (−3.84 to
−4.03 nC) rather than for an instantaneous flip. Three things back the script's figures: the checks
above, the loaded current of finding 1, and the model's ideal-block run below, a separate
implementation with its own integration, which lands within 0.15 nC of the script at the same flip
timing.

For four capacitors the conclusion stands. For eight it does not: with ideal blocks they clear the row
by 8.2 nC even with the 16-cycle wait, where the four-capacitor blocks lose about 4.6 nC against their
ideal (−3.84 nC here against −8.4 nC in Run F, transistors, every analog leaf extracted). Whether an
eight-capacitor IP meets the row on transistors is not shown here.

Model with ideal blocks
-----------------------

The same attempt on the real-number model, with the nearly ideal blocks of the model's tests (1 Ohm
loops and short, no drop, offset, leakage, reverse charge or idle current, a 1 us cond delay, the clock
at 125 kHz), vrec held at 1.2 V and the load at R_L = 100 kOhm:

.. code-block:: sh

   iverilog -g2012 -o model.vvp model/model_tb.sv model/solflip_model.sv rtl/sequencer.sv
   vvp -n model.vvp +params=tests/cases/model_ideal.params +vrec=1.2 +rl=100e3 +mode=1

This is what ``solflip.model`` runs (compile_model, then run_model with vrec=1.2 and rl=100e3), and a
flip-only run (+flips_only) prints the same figures. On the model with its diode fixed it reads:

==================  ==========
Figure              Model
==================  ==========
flip end, us        430
v_before_v          1.196
flip_eff_pct        67.28
q_diodes_2ms_nc     20.06
q_cl_2ms_nc         −3.94
==================  ==========

The flip ends 430 us after the crossing: the 1 us cond delay, the two synchronizer cycles and the
16-cycle wait, then the 36-cycle flip. The ideal-switch calculation with an 18-cycle wait (flip ending
432 us after the crossing) gives −4.03 nC, or −4.09 nC with vrec held as in the model, and 67.28 %.

Before the diode fix this run read −3.9 nC, the same figure. The fault turned a diode on again while
the node sat between one offset and one drop above vrec, and with neither there is no such band, so the
ideal-block run never had the fault. The −3.9 nC was a fair bound for the 16-cycle wait at 125 kHz all
along. The model's 4.5 nC error needed a drop above the offset, which only the real blocks have.

Why the row stays negative
--------------------------

The flip keeps N/(N + 2) of V_before, 66.7 % with four capacitors, so the node restarts from −0.8 V and
needs C_peh · 0.4 V = 40 nC of motional charge to reach −1.2 V. With the loaded current of about 57 uA
that takes until 1.57 ms after the crossing, and from there to 2 ms the diodes deliver 21.6 nC against
the load's 24 nC. No block design, no trigger wait and no clock in the range gets past that.
