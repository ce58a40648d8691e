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

=====================  ==========  ==========  ==========
Figure                 typical     slow_cold   fast_hot
=====================  ==========  ==========  ==========
r_loop_ohm                         39.4        29.6
leak_max_na                        0.009       0.165
stress_max_v           1.62        1.27        1.93
=====================  ==========  ==========  ==========

With the sequencer idle, the whole bank draws 0.8 nA from vrec at fast_hot.

Idle leakage of the plain-gate driver
-------------------------------------
The second inverter of the ``tg`` driver had a 4/0.15 um PMOS, which is off
with all of vrec across it while the switch is open. At ff and 70 C it leaked
56 nA, and the nine plain gates drew 0.5 uA from vrec. It is now 4/0.2 um
(0.02 nA), which barely slows the NMOS gate edge. The ``tgboost`` driver was
left as it was, because its off devices at idle are NMOS or long PMOS, and
any change to its edges moves the gate stress (1.93 V at fast_hot).
