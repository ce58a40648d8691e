Regulator
=========

The shunt regulator holds vrec at twice vref. Two matched diode-connected
PMOS, each in its own well, halve vrec, and a five-transistor OTA with a
low-Vt PMOS pair compares the half with vref and drives the gate of an NMOS
shunt from vrec to vss. A MIM pair across the divider keeps it at one half
above its own pole. The dominant pole is C_L, and the OTA gain sits near 60 so
that the OTA's output pole on the 36 to 50 fF shunt gate stays a decade above
the crossover.

Results
-------

Figures from ``signoff sim signoff/solflip.toml regulator --corner CORNER``
(30 mismatch samples) and ``regulator_loop``.

===========  ===============  ============  ==============  =============
Corner       error_pct worst  pm_deg worst  crossover (Hz)  OTA (nA)
===========  ===============  ============  ==============  =============
typical      1.61             86.9          11 to 446       50.1
slow_cold    1.61             85.8          12 to 488       40.9
fast_hot     1.66             88.7          9 to 309        65.8
===========  ===============  ============  ==============  =============

The OTA current includes the 20 nA bias unit and the divider, at vrec = 1.5 V.
The error is set by the OTA offset (sigma 9 mV at vrec). The finite loop gain
adds only 6.5 mV from 0 to 60 uA.

Design notes
------------

The divider was first drawn at w=10 l=1 and drew 8.7 nA at typical, which
left OTA and divider at 58.6 nA against 60 nA. It then went to l=2, at 2.9 nA. Note that the gm/ID tables are taken at W = 1 um and
give 43 nA for that divider, because the wide PMOS bin has a higher threshold.
Check the current of wide subthreshold devices in simulation.

The loop testbench broke the loop with a 1 GH inductor, which is only 60 MOhm
at its 10 mHz start, below the OTA's output resistance. It is now 1 TH, which
moved the margin by less than a degree. The testbench now prints the OTA
current from its operating point.

Divider current at fast_hot
---------------------------
At w=10 l=2 each diode of the divider carries 0.9 V at 1.8 V, which is in
strong inversion at ff and 70 C, and the divider drew 0.28 uA there (the
regulator 0.32 uA in all). The diodes are now w=4 l=20, which keeps them in
weak inversion: 11 nA at ff, 70 C and 1.8 V, 0.15 nA at typical and 0.03 nA at
ss and 0 C with 0.75 V each. The MIM pair holds the half above the divider's
own pole, which falls to a few hundred Hz at slow_cold. The regulator now draws
53 nA at fast_hot and 1.8 V.

Layout
------

``layout/reg.py`` draws the block in four rows with the two MIM capacitors on
top (see the layout document). It passed Magic's and KLayout's DRC and netgen's
LVS on the first build. netgen flattens reg_ota and reg_shunt into reg, merges
the split input pair and the four shunt fingers, and drops the dummies.

Regulation on the extracted block, 30 samples, worst sample at each corner
(``signoff sim signoff/reg.toml regulator --corner CORNER``, and the same with
``--schematic``):

===========  =========  =========
Corner       extracted  schematic
===========  =========  =========
typical      1.56 %     1.64 %
slow_cold    1.54 %     1.64 %
fast_hot     1.60 %     1.69 %
===========  =========  =========

The schematic figures are now 1.64 to 1.69 % where the table above has 1.61 to
1.66 %. ``signoff/solflip.toml`` gives the same 1.64 % at typical, so the
difference comes from changes to the cells and the bench since that run, not
from the layout. The extracted netlist holds its devices in another order and
keeps the split halves as separate devices, so the same seeds draw other
mismatch values.

Bias without a layout
~~~~~~~~~~~~~~~~~~~~~
The regulator bench takes its current from the bias cell. With bias listed
without a layout, signoff ran the row on the schematics only and failed it
("bias has no layout yet"). ``signoff/reg.toml`` now uses the bias GDS.

Mismatch at typical only
~~~~~~~~~~~~~~~~~~~~~~~~
The row in ``signoff/reg.limits.toml`` has no ``corners`` list, and signoff
runs a row with samples at the typical corner alone, so ``signoff run`` judges
30 samples at typical. The other two corners were run with ``signoff sim``
(table above).

Loop bench on the flat cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~
``benches/regulator_loop.sp`` instantiates reg_ota and reg_shunt, which the
flat extraction does not have (ngspice stops at "unknown subckt"). Split by
hand at the shunt fingers' gate, the extraction gives a margin of 86.9, 85.4
and 89.3 degrees at typical, slow_cold and fast_hot, against 87.0, 86.0 and
88.8 on the schematic. The bench must open the gate in the netlist that
signoff hands it, as ``benches/ad_loop.py`` does, before reg is simulated
extracted in ``signoff/solflip.toml``.
