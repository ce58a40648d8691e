Flip switches (tg, tgbank)
==========================

Interim state
-------------

A plain transmission gate is in place so that the whole IP can be netlisted and
simulated. It is not the final ka switch.

=======================  ================================================
File                     Content
=======================  ================================================
``cells/tg.spice``       ``tg a b en vrec vss``: plain gate and driver
``cells/tgbank.spice``   ``tgbank``: 17 instances of ``tg``, switch map
``benches/loops.sp``     loop resistance and off-leakage of the bank
=======================  ================================================

The plain gate is a 160/0.15 um standard-Vt NMOS beside a 40/0.35 um
standard-Vt PMOS, driven by two inverters from ``en``. It passes the kb
terminals near 0 V with about 10 Ohm at slow_cold. Over the ka range it has
the expected dead band near mid-supply: ``loops`` prints
``r_loop_ohm = 6299`` at slow_cold (limit 100), ``leak_max_na = 0.0033``.
The boosted ka switch replaces ``tg`` on the eight ka positions next.
