Flip switches (tg, tgboost, tgbank)
===================================

The bank holds 17 switches. The kb switches and s0 only pass a node that the
NMOS pair holds near 0 V, so they are plain transmission gates (``tg``). The
eight ka switches pass every level from 0 to vrec and use ``tgboost``, whose
NMOS gate is lifted to the lower terminal plus about 0.87 vrec by a 2 pF
bootstrap capacitor.

=======================  ================================================
File                     Content
=======================  ================================================
``cells/tg.spice``       ``tg a b en vrec vss``: plain gate and driver
``cells/tgboost.spice``  ``tgboost a b en vrec vss``: bootstrapped gate
``cells/tgbank.spice``   ``tgbank``: 17 switches and the switch map
``benches/loops.sp``     loop resistance and off-leakage of the bank
``benches/tg_stress.sp`` gate stress of a ka switch through two phases
=======================  ================================================

The plain gate is a 160/0.15 um standard-Vt NMOS beside a 40/0.35 um
standard-Vt PMOS, driven by two inverters from ``en``.

Results
-------

From Run F, CI's run of commit 84efab4, with every switch drawn and extracted (loops in the window's block
runs):

=====================  ==========  ==========  ==========
Figure                 typical     slow_cold   fast_hot
=====================  ==========  ==========  ==========
r_loop_ohm             29.1        41.1        29.8
leak_max_na            0.038       0.026       0.196
stress_max_v           1.557       1.266       1.841
=====================  ==========  ==========  ==========

With the sequencer idle, the whole bank draws 0.8 nA from vrec at fast_hot.

Idle leakage of the plain-gate driver
-------------------------------------
The second inverter of the ``tg`` driver had a 4/0.15 um PMOS, which is off
with all of vrec across it while the switch is open. At ff and 70 C it leaked
56 nA, and the nine plain gates drew 0.5 uA from vrec. It is now 4/0.2 um
(0.02 nA), which barely slows the NMOS gate edge. The ``tgboost`` driver was
left as it was, because its off devices at idle are NMOS or long PMOS, and
any change to its edges moves the gate stress (1.86 V at fast_hot).

Gate stress at every level
--------------------------
In steady state the ka switch closes with its lower terminal at 1/6 to 2/3 of V_before, not at 0 V.
``benches/tg_stress.sp`` therefore runs the share and the return once for each of 0, 1/6, 1/3, 1/2 and
2/3 of V_before (vdd + 20 mV) in a loop of its control block, and takes every gate-to-terminal voltage
of the 17 thin-oxide and 3 thick-oxide devices from one list of gate, drain, source and body nodes.

The worst thin-oxide figure used to be the driver's first inverter, en against enb, at 1.944 V at the ff,
0 C, 1.8 V crossing, 6 mV under the limit. Reading the waveform showed where it came from. After each
falling edge of en, en dipped to −47 mV and enb rose to 1.877 V, and both then alternated about their
rails from one time point to the next (enb 1.877, 1.825, 1.788, 1.800, 1.792, 1.799 V). That is the
trapezoidal rule ringing, not the circuit. A 5 ns maximum step left it at 1.922 V, while Gear
integration gave 1.864 V at both 50 ns and 5 ns. The bench now integrates with Gear (it has no
co-simulator, which is what keeps the whole-IP benches off Gear). The worst pair is then ent against
xoff in the NAND that releases x, 1.862 to 1.864 V at every level, and the switch side reaches 1.855 V
(g against b at 2/3 of V_before, ff, 0 C, 1.8 V).

==============  ==========  =========  ======================================
Corner          thin (V)    thick (V)  worst thin pair
==============  ==========  =========  ======================================
typical         1.551       2.593      g against b, at 2/3 of V_before
slow_cold       1.254       2.140      g against b, at 2/3 of V_before
fast_hot        1.864       3.072      ent against xoff, at every level
ff, 0 C, 1.8 V  1.862       3.075      ent against xoff, at every level
==============  ==========  =========  ======================================

These are the schematic's figures from ``signoff sim signoff/solflip.toml tg_stress --corner CORNER``
and, for the crossing, ``signoff sim tools/crossings/crossings.toml tg_stress --corner fast_cold_high``,
outside CI.
