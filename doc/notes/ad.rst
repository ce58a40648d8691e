Active diode design notes
=========================

Pass device
-----------
The pass device is a standard-Vt PMOS, 80 um at L = 0.18 um in 16 fingers,
with its body at out. The first cut used 40 um at 0.15 um, which leaked about
0.3 uA from vrec into the grounded piezo node at fast_hot. Subthreshold leakage
of the short PMOS falls steeply with length, so a small step in L buys a large
drop. The table gives one 40 um device (8 fingers) with its gate at out, from
an ngspice operating point.

=========  ======================  ============================
L (um)     off at ff 70 C, 1.8 V   on at ss 0 C, 1.2 V gate
=========  ======================  ============================
0.15       679 nA                  226 Ohm
0.16       99 nA                   247 Ohm
0.17       14 nA                   267 Ohm
0.18       1.9 nA                  287 Ohm
0.20       0.08 nA                 339 Ohm
=========  ======================  ============================

At 0.18 um, 80 um gives 144 Ohm and 3.7 nA. The gate area grows 2.4 times,
but the regulation loop kept its margin (84, 80 and 89 degrees at 1 uA at
typical, slow_cold and fast_hot, 127 degrees or more at 60 uA), so the gate
drive was left as it was. The loop bench opens the pass gate in whichever
netlist of ad it is given (see Loop bench on the flat cell below).

The output inverter of the cond buffer (xmi2p) is off while idle, with all of
vrec across it. It moved from L = 0.15 to 0.2 um, which cut its leakage from
22 nA to under 0.1 nA at fast_hot.

With the sequencer idle, each active diode now draws 17 nA from vrec at
fast_hot, most of it the 10 nA comparator branch on out.

Falling current
---------------
The ad_falling bench drives the falling half of the loaded motional current
and runs 10 mismatch samples at each corner. cond falls 31 to 118 us after the
current's zero crossing, because C_peh still holds in a few mV above out and
drains forward until the drop reaches the turn-off point. So the printed lead
is negative, and the configuration lists it under as_printed. Reverse charge
after the crossing is 0.01 to 0.03 nC, almost all of it the comparator's own
draw from out.

=========  =====================  ===============
Corner     cond_lead_us           q_rev_nc
=========  =====================  ===============
typical    -76.6 to -39.6         0.011 to 0.014
slow_cold  -55.6 to -30.6         0.009 to 0.010
fast_hot   -117.5 to -56.5        0.021 to 0.031
=========  =====================  ===============

The table is from the schematic, before the layout. With the extracted
layout cond falls 4 to 6 us later (datasheet, extracted against schematic).

In the window at fast_hot, q_rev_nc reads 0.14 nC (1.0 nC with the first-cut
pass device). The net charge through each diode in the 2 ms after the
crossing is only 0.02 to 0.04 nC, which is its own 17 nA draw. The rest is
point-to-point ringing of the sense current under the trapezoidal method,
which the window's negative-part integral rectified. The window now nets the
current over 10 us bins first, and reads 0.053 nC at fast_hot and 0.015 nC
at slow_cold.

Loop gain at 60 uA
------------------
The first gate drive had a 20 times mirror onto a gate diode at 0.15 um, and the
loop gain at 60 uA sat near 0 dB, so the phase measure found no crossing at
typical and fast_hot. The cause is the pass device itself. At a 15 to 30 mV drop
it is in deep triode, so its own conductance is several times its
transconductance. We raised the current gain (50 times mirror, gate diode at
0.35 um, 30 nA on the in side), which cut the drop at 60 uA from 82 mV to 29 mV,
but the gain at 60 uA stays within a few dB of unity. The loop bench now prints a
margin of 180 degrees when the gain never reaches 1, and it prints the DC gain
beside it (g0_60u_db).

Offset measure in the deck
--------------------------
{vdd/2} is not substituted inside .control, so the first offset run measured
nothing. The deck now takes half of v(out) into a vector.

Reverse charge integral
-----------------------
A meas integ on a vector made by let is not found, and '>' inside .control is a
redirect. The falling bench integrates with integ() and the gt operator.

Pass-device leakage at fast_hot
-------------------------------
The first cut's pass device (40 um at 0.15 um) leaked about 0.3 uA a diode at
ff, 70 C and 1.8 V, which was most of the idle power there and most of the
1.0 nC reverse charge in the window. The 0.15 um PMOS has strong drain-induced
barrier lowering. The device is now 80 um at 0.18 um (3.7 nA off, 144 Ohm on).

Reverse charge sign
-------------------
The falling bench took reverse current from the pass device's @m[id], taking
positive id as reverse. ngspice gives id the same sign for both directions of
a PMOS, so the figure was the forward tail after the zero crossing. The bench
now reads a zero-volt source in series with the diode's output.

Ringing in the sense current
----------------------------
With the sense source in series with C_L, the trapezoidal method made the
current ring from point to point by a few hundred nA, and the reverse-charge
integral, which takes only the positive part, turned that into up to 0.14 nC.
The bench now uses Gear integration, which gives a steady 11 nA after
turn-off at fast_hot (the comparator's own draw).

Dummies in the layout
---------------------
The first layout put the dummy strips under the same gate as the devices
beside them, with source and drain tied. netgen kept them (13 NMOS in the
layout against 12 in the schematic), because only a device with every
terminal on one net is dropped. Each dummy now has a gate of its own, and li
ties that gate to both of its rows.

Vias of one net too close
-------------------------
Where a rising and a falling drop of the same net met one track less than
0.32 um apart, two vias landed 0.15 um apart (KLayout via.2, and via.1a where
they merged). The script now places one via and bridges the second drop to
it in metal 1.

Ties too far
------------
The second and third rows had a tie at their left end only, and Magic
flagged diffusion more than 15 um from it (LU.2, LU.3). Both rows now have a
tie at each end.

Loop bench on the flat cell
---------------------------
The loop bench used to break gd between two subcircuits, the drive and the
pass device. The drawn cell is flat, and its extraction has no such seam. ad
is now one subcircuit, and ``benches/ad_loop.py`` opens the pass gate in
the netlist that signoff hands it. Every finger of the pass device gets its
gate on gp, and a copy of it on held nodes stays on gd as its load. At
typical the margin at 1 uA is 84.8 degrees on the schematic (no wire
estimates) and 79.8 degrees extracted. The extraction puts 32 fF on bg and
29 fF on c, ten times the estimates. At 60 uA the loop gain is 2.0 dB at DC
in both, and the margin there is 141 degrees.

