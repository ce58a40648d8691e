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
