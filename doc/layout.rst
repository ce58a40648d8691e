Layouts
=======

Every analog leaf block is drawn: the active diode (ad), the shunt regulator (reg), the bias, the peak
detector (pkd), the ring oscillator (ro), the plain and the bootstrapped flip switch (tg, tgboost) and the
NMOS pair (nvc). Each has one short gdstk script in ``layout/`` that places the
block's devices by hand and writes ``build/gds/CELL.gds`` (``make layout``). The GDS files are built,
never committed. ``make layout-png`` renders each one to ``doc/CELL_layout.png`` with KLayout and the
kit's layer properties (``layout/png.py``).

The scripts share one device drawer, ``layout/devices.py``: vertical poly fingers with contacted
columns, a horizontal gate over vertical diffusion strips for the long-channel devices (with tied
dummies), well and substrate ties, implants and wells, a MIM capacitor whose two plates come down to
metal 1 pins, a via stack, and a res_high_po strip with its contact heads. The wiring is the same in
every block. Devices sit in rows, and every terminal runs straight up or down in metal 1 to a metal 2
track in the channel between two rows. A net that reaches more than one channel goes through a metal 1
spine at the left edge. A script stops if two drops of different nets would touch. The ro script also
lets nets whose spans are apart share one track of a channel, which keeps its ring nodes short.

Every block is clean in Magic's DRC and in KLayout's with the kit's deck sky130A_mr.drc (as signoff runs
them), and matches its schematic in netgen's LVS, and every
bench in ``signoff/solflip.toml`` simulates its extraction (capacitance only). Each block also has its
own configuration of kind analog with one row on the block alone, listed below. A drawn block has lost
the estimated wire capacitors of its schematic, so a run with ``--schematic`` now has no wiring at all.
The analog core macro places every leaf with the switch bank and the kit's buffers (its section is the
last but one).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um²)
     - Wiring (fF)
     - Configuration and row
   * - ad
     - 50.7 × 55.0
     - 2788
     - 187
     - signoff/ad.toml: comparator_offset (locked)
   * - reg
     - 36.1 × 64.4
     - 2323
     - 170
     - signoff/reg.toml: regulation (locked), regulation_corners
   * - bias
     - 45.2 × 231.7
     - 10481
     - 123
     - signoff/bias.toml: bias_startup
   * - pkd
     - 110.9 × 91.7
     - 10174
     - 739
     - signoff/pkd.toml: pkd_peak_lag
   * - ro
     - 43.1 × 25.9
     - 1115
     - 115
     - signoff/ro.toml: ro_frequency
   * - tg
     - 25.8 × 17.4
     - 448
     - 105
     - signoff/tg.toml: tg_on_resistance, tg_off_leakage
   * - tgboost
     - 39.7 × 53.9
     - 2143
     - 426
     - signoff/tgboost.toml: tg_stress_drawn
   * - nvc
     - 13.0 × 15.1
     - 196
     - 61
     - signoff/nvc.toml: nvc_clamp_resistance

Areas are signoff's ``CELL.area_um2`` and wiring its ``CELL.wiring_fF``, from Run B, CI's ``signoff run``
of each configuration in a fresh clone of commit beb9960, for the first five, and from Run F, the same on
commit 84efab4, for tg, tgboost and nvc, but for the resized ro and the macro below, which are from Run
H, the same on commit 2c204c5. The five blocks of the
core take 26,900 um², of which the bias and the peak detector are three quarters. The switch bank's seven
plain and eight bootstrapped switches take 20,300 um², and the NMOS pair 196 um².

Active diode
------------

.. image:: ad_layout.png
   :width: 600

Floorplan
~~~~~~~~~

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Notes
   * - 1
     - substrate tie, NMOS mirror array
     - 14 units of 2/8 um on one gate, a tied dummy at each end
   * - 2
     - xmn3, xmn4, xmhi, xmhn, xmrs, xmi1n, xmi2n
     - substrate ties at both ends
   * - 3
     - xmpd, xmpu, xmhip, xmhp, xmk1 to xmk4 (one device of four fingers), xmi1p, xmi2p
     - one well at out, ties at both ends
   * - 4
     - xm1a, xm2, xm1b
     - three equal wells: in, out, in
   * - 5
     - xpass, 16 fingers of 5 um at L = 0.18 um
     - its own well at out, so the body is at out as in the schematic

The cell is 50.7 by 55.0 um, 2788 um² (signoff's ``ad.area_um2``). Magic extracts 187 fF of wiring
capacitance (``ad.wiring_fF``). The ports out and in carry 56 and 45 fF of it. Among the internal nets,
bg carries 32 fF, c 29 fF and gd 26 fF, where the schematic had estimated 3, 3 and 10 fF. Only
capacitance is extracted. The pass current runs along the in and out tracks above the comparator row,
which by the sheet resistance of metal 2 adds a few ohms to the pass device's 144 Ohm at slow_cold. This
was estimated, not simulated. The comparator's sources reach the same nets through the spines at the
left edge and carry only nanoamperes.

Comparator pair
~~~~~~~~~~~~~~~

The comparator compares the source of the in-side pair (xm1a, xm1b) with the source of the out-side
device (xm2), so its offset is the threshold difference between the two sides plus the error of the 6 : 2
current ratio in the mirror array. Each of the three devices sits in a well of its own, because the
in side has its body at in and the out side at out. The wells are equal and 11 um apart, in the order
xm1a, xm2, xm1b, so the centroid of the in side falls on xm2. Each well holds, from left to right, its tie,
a 1 um dummy strip, the device between two gate contacts, and a second dummy. Every device therefore sees
the same well edges, dummies and contacts on both sides, and the wells differ only by translation.

The mirror units sit in one row under one gate, in the order c b c s c b r1 r2 b c s c b c, where c are
the six 5 nA units of the in side, s the two of the out side, b the four diode units on ib, and r1, r2
the conduction-sense units. The c, s and b groups all have their centroid at the middle of the row.

What this buys against the 4 mV limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limit bounds the sigma of the offset over mismatch samples, and the layout cannot lower the random
part. Its job is to add no systematic part. With the three devices side by side in the order xm1a, xm1b,
xm2 at the same 11 um pitch, the in-side centroid would lie 16.5 um from xm2, and a linear threshold
gradient of g mV/um would shift every part's offset by 16.5 g mV. In this layout the two centroids
coincide and a linear gradient cancels to first order, in the pair and in the mirror array.

The random part is close to the limit. ``signoff run signoff/ad.toml`` gives a sigma of 3.13 mV over the
row's 30 fixed-seed samples on the extracted block, with ib from the bias cell, also drawn, and a nominal
offset of 12.55 mV. The figures below came from an ideal 20 nA source, before the bench took its bias
from the cell. The sigma was then 3.11 mV extracted and 2.69 mV on the schematic over the same seeds, and
the nominal offsets agreed (12.55 and 12.65 mV). The extracted netlist lists its devices in another order
and holds six dummies, so the same seeds draw other values. Over 200 samples the sigma was 3.04 mV
extracted and 3.19 mV on the schematic, so the two agree and 30 samples are a noisy estimate of about
3.1 mV.

Checks
~~~~~~

``signoff/ad.toml`` runs Magic's and KLayout's DRC, netgen's LVS, Magic's capacitance extraction and the
offset row on the extracted block alone (30 fixed-seed samples at typical). Its planted fault leaves the tie out of xm2's well,
which LVS must catch as a floating body. In ``signoff/solflip.toml`` ad has its layout key, so every
bench that uses it simulates the extraction.

Shunt regulator
---------------

.. image:: reg_layout.png
   :width: 450

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1
     - substrate tie; the shunt xms in four 5 um fingers; xmb1a, xmb1b and xmb2 on one gate; xml1 and xml2
       on one gate with a tied dummy each side; xmb3, xmt1 and xmt2 in a well at vrec
   * - 2
     - the input pair as four 4/2 um low-Vt halves in the order xmi1a, xmi2a, xmi2b, xmi1b in one well at
       tail, with a dummy and a tie at each end
   * - 3
     - the divider xmd1 and xmd2 (4/20 um) in two equal wells 8 um apart, at vrec and at mid, both the
       same way round
   * - 4
     - xcdt and xcdb, 15 by 15 um MIM, 2 um apart

The halves of the input pair are copies of one another by translation, and the centroids of both sides
fall on the middle of the row, so a linear gradient cancels to first order. The divider's wells are equal
and each is tied to its own source, so the two diodes differ only by translation. The shunt's current
reaches it over its own vrec and vss tracks in the lowest channel: each vrec column takes 15 uA at the
60 uA end, through one via. Most of the 170 fF of wiring is on mid, vrec and vss at the capacitor plates,
in parallel with the two 450 fF capacitors. The shunt gate carries 11.6 fF, against the loop's limit of
0.12 pF on that node. Regulation on the extracted block reads 1.56, 1.54 and 1.60 % at typical,
slow_cold and fast_hot over 30 samples, against 1.64, 1.64 and 1.69 % on the schematic
(``signoff sim signoff/reg.toml regulator --corner CORNER``, with and without ``--schematic``). The
regulator's loop bench opens the shunt gate in whichever netlist it is handed
(``benches/regulator_loop.py``), and reads 85.4 degrees at slow_cold on the extraction.

The planted layout fault of ``signoff/reg.toml`` leaves the tie out of xmd2's well, so the body of one
divider diode floats, which LVS must catch.

Bias
----

.. image:: bias_layout.png
   :width: 300

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1
     - substrate tie
   * - 2
     - xmn2a, xmn2b, xmn1, xmn2c, xmn2d on one ng gate, l = 2 um, a tied dummy at each end
   * - 3
     - xmx, xmo1, xmo2, xmp1, xmp2, xmo3, xmo4, xmo5 and xms, one well at vrec, one pg gate line, dummies
       of l = 4 and 16 um at the ends
   * - 4
     - xcx, an 8 by 8 um MIM
   * - right
     - xr1 to xr10, 225 um strips at 0.8 um pitch, a dummy strip tied to vss at each end

xmp1 and xmp2 sit side by side in the middle of the PMOS row, so the core ratio and every output share one
gate line and the same neighbours. xmo5 keeps its 16 um channel: its gate rises from the same poly line,
so its source edge lines up with the row. The 1 : 4 pair is ordered B B A B B, so both centroids fall on
xmn1. The cell is set by the resistor strips and is about 80 % empty. Cutting the same resistance into
shorter segments would bring it near 4,000 um², but it changes the schematic, and that is left for the
macro's floorplan. Magic extracts 123 fF of wiring, mostly on vss and vrec; pg carries 17.9 fF and ng
14.0 fF. Start-up on the extracted block takes 3.4, 7.2 and 1.1 us after the 10 us ramp at typical,
slow_cold and fast_hot, against 2.9, 6.5 and 0.4 us on the schematic, and 0 us after the 100 ms ramp.

Ring oscillator
---------------

.. image:: ro_layout.png
   :width: 450

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1
     - NMOS current sources xmb1a, xmb1b, xmb2, xsn1 to xsn5, xsna, xsnb, xsnk and xsnc on one ib line,
       dummies at the ends
   * - 2
     - NMOS switches xin1 to xin5, xina, xinb, xink, xinc and xno
   * - 3
     - PMOS switches xip1 to xip5, xipa, xipb, xipk, xipc and xpo
   * - 4
     - PMOS current sources xmb3, xsp1 to xsp5, xspa, xspb, xspk and xspc on one pb line, well tie above

Each stage is one column of xsn, xin, xip and xsp, drawn the same way. The columns run in the order
3 4 2 5 1, so no hop spans more than two columns and every ring track is 5.0 um long. In plain ring order
r5 would carry 5.2 fF against 2.25 fF on the other nodes, and the fifth stage would be the slowest. The
Schmitt trigger follows the ring, and the driver with c and clk sits at the far end, more than 10 um from
any ring track. The ring nodes carry 2.8 to 3.9 fF of wiring, about half of it coupling to other ring
nodes, where the schematic had estimated 2 fF, and every stage is 1.34 to 1.55 times slower than on the
schematic without wiring.

The first drawing ran slower than the schematic: 107.0, 108.4 and 95.4 kHz at typical, slow_cold and
fast_hot on the extraction, against about 123 kHz at typical with the schematic's old estimates, because
its ring nodes carried 2.8 to 3.9 fF of wiring where 2 fF was estimated. The ring was then resized on its
extraction (doc/notes/ro.rst): the n switches are low-Vt at 0.42/0.5 um, the p switches 0.42/1 um, and
the p sources give each stage about three times the current of its n source, so that the fast 1.2 V and
the fast, high-passives corners stay inside the 80 to 200 kHz row together. The n switches and their
dummies sit in low-Vt implant, and the p sources of the ring get their own l = 3 um gate line. The ring
nodes now carry 2.3 to 3.5 fF. The clock reads 125.3, 102.9 and 143.6 kHz at typical, slow_cold and
fast_hot on the extraction (``signoff run signoff/ro.toml``, 1.5 ms runs, outside CI), and 91.5 to
193.5 kHz over the corners, the crossings and the mismatch samples (doc/crossings.md). A flip of 36
cycles takes 287 us at typical.

Peak detector
-------------

.. image:: pkd_layout.png
   :width: 600

``layout/pkd.py`` draws one side (pkd_side) with its spines toward the middle and places it twice, the
second copy mirrored about a vertical axis, so the two sides match by construction. Each side also holds
one of the top cell's two bias diodes. The shared nets run straight across the axis, where p and n cross
over, one in metal 1 and the other in metal 3. From the bottom up, in each side:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Notes
   * - 0
     - xmk2, xmt with xmb1 (xmb2 in the mirror)
     - the l = 20 and l = 8 sinks on the bn line
   * - 1
     - xm7, xm8, xm9, xm10
     - mirrors onto o and d
   * - 2
     - xm2, xmoh; xm3 to xm6 side by side; xmi2p; xmi2n
     - low-Vt loads in one well at vrec
   * - 3
     - xmi1s, xmk1, xmks, xmi1n; xmi1p
     - xmk1 and xmks with their gates below
   * - 4
     - xmry, xmrh, xm1; a dummy, xm13a, xm13b, xm11, xm12, xm13c, xm13d, a dummy
     - charger and copies on one 2 um gate
   * - top
     - xch, a 44 by 44 um MIM
     - h on the metal 4 top plate

The charger xm12 sits between the diode xm11 and the four copies, so the copies' centroid falls between
xm11 and xm12, and a linear gradient cancels between the copy and the charger, whose ratio sets the
threshold. h stays in the one channel under the MIM, on the top track beside vss. Its 178 fF of wiring
is almost all the MIM's top-plate fringe to its own bottom plate at vss; its coupling to hold and n is
under 0.5 fF each. The sense node r stays in the channel below the charger row, because every fF on it
delays the fall of rise by about 1.6 us at slow_cold: the first floorplan ran r through five channels
(18 fF) and moved the slow_cold lag to +92 us against the +100 us limit. r now carries 6.0 fF, and the
other internal nets 6 to 23 fF. The cell is mostly the two MIM capacitors.

The short bench of ``signoff/pkd.toml`` (``benches/pkd_peak.sp``) runs one half-sine on each node and
prints the lag of the fall of rise behind the peak: +17.8, +63.9 and −48.1 us at typical, slow_cold and
fast_hot on the extracted block, against −1.6, +35.8 and −61.5 us on the schematic without wiring
(``signoff sim signoff/pkd.toml pkd_peak --corner CORNER``, with and without ``--schematic``). After the
peak at fast_hot, h creeps up by 2.6e-3 mV/us on the extraction, far below the 0.11 mV/us at which a
falling piezo node would be missed.


Plain switch
------------

.. image:: tg_layout.png
   :width: 450

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Notes
   * - 1
     - b strap
     - metal 1, 2 and 3, 3 um high over the full width, joined by via arrays
   * - 2
     - xmn, 16 fingers of 10/0.15 um; substrate tie; well tie and xmp, 4 fingers of 10/0.35 um; the
       driver's channel (vss, vrec, ent, enb), xdp1, xdp2, a substrate tie, xdn2, xdn1 and a channel
       (en, enb)
     - xmp, xdp1 and xdp2 share one well at vrec; both gate bars end in a pad on the right
   * - 3
     - a strap
     - as b

The switch columns alternate between a and b. Each a column rises across the gate bar into the a strap
and each b column drops into the b strap, so the current goes straight from the channel into a band. The
NMOS columns are 0.32 um of metal 1 and metal 2 with a via every 0.32 um. The PMOS columns are metal 1
only, since the PMOS carries almost nothing near 0 V, and the driver's tracks run over them to the NMOS
gate pad and the ties. a and b are labelled at the left end of their straps, en, vss and vrec at the
right edge, and the straps run the full width, so the macro can tap them at either end.

The cell is 25.8 by 17.4 um, 448 um² (``tg.area_um2``). Magic extracts 105 fF of wiring
(``tg.wiring_fF``): 66 fF on a and 61 fF on b, of which 48 fF lies between the straps and the
interleaved columns, and 13.6 fF on ent. The extraction has one device a finger, so the bench of
``signoff/tg.toml`` (``benches/tg_switch.sp``) sets gmin to 1e-15 S: ngspice puts gmin across every
junction, and at the default 1e-12 S the fingers added 1.2 to 1.8 pA each, ten times the channel's
leakage at slow_cold. The bench reads 5.57, 8.47 and 5.21 Ohm of on-resistance near 0 V at typical,
slow_cold and fast_hot on the extracted block (5.57, 8.45 and 5.21 Ohm on the schematic), under the kb
switch's 10 Ohm, and 0.0096, 0.0009 and 0.165 nA of off-leakage (0.0096, 0.0009 and 0.158 nA), under
1 nA (``signoff sim signoff/tg.toml tg_switch``, with and without ``--schematic``, outside CI).

Bootstrapped switch
-------------------

.. image:: tgboost_layout.png
   :width: 450

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Notes
   * - 1
     - xdn1, xdn2, xdc, xdn3, xdn4, xdx and xmxo between two substrate ties; xmgo; xmtc and xmtg
     - xmgo, xmtc and xmtg under one thick-oxide marker; xmtc and xmtg in their own n-well at t
   * - 2
     - xmba and xmbb (one 20 um gate over two 0.5 um strips), xmsa, xmsb, xmsy, xmn (8 fingers of 10 um)
     - an isolated p-well at x, tapped on each side of xmn, over a deep n-well at vrec inside an n-well
       ring
   * - 3
     - xdp1 to xdp4
     - in the ring's n-well, joined to its top side, a tap at each end
   * - over 2 and 3
     - xcb, a 32 by 32 um MIM
     - its bottom plate on the x spine, its top plate stack right of xmn
   * - right edge
     - a bus (metal 2, 3.6 um) and b bus (metal 3, 2.3 um)
     - from channel 1 up to the top edge

The ring's taps are the deep n-well's only tie to vrec, and they also hold the driver PMOS bodies, which
is why the planted fault of ``signoff/tgboost.toml`` (``tgboost_dnw_tie_missing``), which leaves them
out, fails LVS. Magic builds the isolated p-well out of pieces that it grows around each diffusion and
merges across gaps of up to 1.1 um, so every gap in row 2 is 1 um or less. The extraction gives the
switch, the x pair and the bleeders as nfet_01v8 with body x, the three thick-oxide devices as
g5v0d10v5 (the PMOS with body t), and xcb as cap_mim_m3_1 between t and x.

The cell is 39.7 by 53.9 um, 2143 um² (``tgboost.area_um2``). Magic extracts 426 fF of wiring
(``tgboost.wiring_fF``), most of it on x (212 fF, 91 fF of that to t along the capacitor and 50 fF to
vrec), and 44 fF on g, which takes 2 % off the boost. A first floorplan ran ent's spine between enb and
xoff, coupled 15.7 fF to them, and pulled ent 0.19 V below vss when en rose: tg_stress read 1.993 V at
fast_hot. ent now sits beside quiet nets. The row reads 1.559, 1.256 and 1.854 V at typical, slow_cold
and fast_hot on the extracted block, against 1.551, 1.254 and 1.864 V on the schematic
(``signoff sim signoff/tgboost.toml tg_stress``, with and without ``--schematic``, outside CI).

NMOS pair
---------

.. image:: nvc_layout.png
   :width: 300

The two clamps are drawn as 20 fingers of 5/0.15 um each, one above the other, and xmn is xmp turned by
180 degrees, so the cell is symmetric between p and n. Every source and drain column is contacted over
its whole height under 0.32 um of metal 1, and drops through seven vias to the metal 2 strap of its net
over the half of the finger that faces that strap. The three straps run the full width, so the macro can
reach each port from either side. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Content
     - Notes
   * - 1
     - p strap, metal 2, 3.85 um wide
     - under xmp's lower half
   * - 2
     - xmp, gate n
     - p columns onto the p strap, vss columns onto the vss strap
   * - 3
     - xmp's gate bar, pad at the right end
     - n comes down to it in metal 1 at the right edge
   * - 4
     - substrate tie row
     - vias onto the vss strap
   * - 5
     - xmn's gate bar, pad at the left end
     - p comes up to it in metal 1 at the left edge
   * - 6
     - xmn, gate p
     - vss columns below, n columns above
   * - 7
     - n strap, metal 2, 3.85 um wide
     -

The vss strap is 6.81 um of metal 2 across rows 2 to 6. The cell is 12.96 by 15.11 um, 196 um²
(``nvc.area_um2``). Magic extracts 61.0 fF of wiring (``nvc.wiring_fF``): 28.8 fF from each of p and n
to vss and 3.3 fF between them, which is nothing beside the piezo's 100 nF.

The metal of one side comes to 0.55 Ohm, counted from the left edge with every finger taking an equal
share (a finger's channel is about 280 Ohm at slow_cold, far above the metal): the p strap 0.16 Ohm, the
ten drain columns with their vias and contacts 0.16 Ohm, the eleven vss columns 0.15 Ohm and the vss
strap 0.09 Ohm. Diffusion, licon and li are not counted. At a share's 7.5 mA peak the p and n straps
carry 1.95 mA/um against the kit's 2.8 mA/um DC average for metal 2 at 90 C. A drain column carries
0.75 mA, 2.34 mA/um if it all ran in its 0.32 um of metal 1, under the same 2.8 mA/um, and its vias
0.11 mA each against 0.29 mA. The peak lasts a few microseconds of each flip, so the averages that
these limits bound are far lower.
The sheet and cut resistances and the current limits are the kit's technology LEF
(``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``).

``signoff/nvc.toml`` runs the DRC, LVS, extraction and the row nvc_clamp_resistance on
``benches/nvc_clamp.sp``, which holds one node at vdd and drives 1 mA into the other, for both sides. It
reads 9.16, 14.30 and 9.05 Ohm at typical, slow_cold and fast_hot on the extracted block, against 9.16,
14.23 and 9.08 Ohm on the schematic (``signoff sim signoff/nvc.toml nvc_clamp``, with and without
``--schematic``, outside CI), under the 30 Ohm limit.

Analog core macro
-----------------

.. image:: solflip_core_layout.png
   :width: 700

The macro solflip_core is the cell that every whole-IP bench instantiates. ``layout/solflip_core.py`` reads
the eight leaves' GDS files and the kit's ``sky130_fd_sc_hd__buf_1`` and ``sky130_fd_sc_hd__tapvpwrvgnd_1``
from the kit's GDS library, places them, and draws every strap as a rectangle whose ends it takes from the
placed leaves' pin labels. It draws no device of its own. ``make layout`` writes
``build/gds/solflip_core.gds`` and, with Magic's ``lef write -hide``, ``build/lef/solflip_core.lef``. The
drawer gained a few general helpers for it (placing a cell, reading its labels, via stacks between any two
metals, pin boxes on metal 3 and 4), and the eight leaves' GDS files are unchanged by them polygon for
polygon.

Floorplan
~~~~~~~~~

From the pad edge (bottom) inwards:

.. list-table::
   :header-rows: 1

   * - Band
     - Content
     - Notes
   * - 1
     - pins p, n, c1a to c4b, vss, vrec, vrec_p, vrec_n and vrec_reg
     - each capacitor's pins under its own group, p and n under the short, the supplies at the two ends
   * - 2
     - the p and n planes, then the switch bank
     - four groups, each a pair of tgboost with their a buses face to face over the ka pin and a column of
       two tg over the kb pin; the short between groups 2 and 3, with the NMOS pair on its straps above it;
       groups 3 and 4 are mirror images of 1 and 2
   * - 2, inner side
     - driver channel
     - the drivers' vss and vrec, and one metal 2 track for each switch drive
   * - 3 and 4
     - inside a substrate tie ring: reg, ad_p, pkd, ad_n and ro in one row, the bias along the inner edge
     - pkd on the short's axis, ad_p and ad_n mirror images about it
   * - 5
     - the 23 buffers and seven taps in one row at the right end of the inner edge, outside the ring
     - the logic pins above them, vref at the left end of the same edge

The piezo nodes run one over the other along the whole bank, n as 12 um of metal 3 and p as 12 um of
metal 4, so that every switch's b terminal drops straight into its own plane, in metal 3 onto n or through a
via3 array onto p. The capacitor pins reach their switches in metal 1 and 2 under both planes. In a
tg column the upper switch's a strap is bridged to the lower one's, and its b strap comes down to the p plane
as a metal 4 sheet over the lower switch. The NMOS pair sits on the short's two straps, which carry p and n
on up to the quiet row, so the pair needs no band of its own.

The plan put the diodes and the NMOS pair in band 3 and pkd with the bias, reg and ro in band 4. The bias is
a 232 um strip, wider than either side of pkd's row, so it lies along the inner edge, and the diodes share
pkd's row instead of a band of their own. Every nA block is still inside the ring and behind the driver
channel. The macro is 444.3 by 235.4 um, 104,559 um² (signoff's ``solflip_core.area_um2``), under the
0.15 mm² limit and over the 0.08 mm² aim: the bias's row and its lines take 48 um of the height. A bias cut
into shorter segments would fit in the quiet row beside reg, which would bring the macro near 444 by 187 um,
0.083 mm². The inner row already has room for one more leaf, such as the power-good block, right of the bias
inside the ring (about 130 by 45 um), and the quiet row has about 65 by 90 um left of reg.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Width (um)
   * - p
     - pad, under the short
     - 4
     - 3.0
   * - n
     - pad, under the short
     - 3
     - 3.0
   * - c1a to c4a
     - pad, under the group's tgboost pair
     - 2
     - 8.2
   * - c1b to c4b
     - pad, under the group's tg column
     - 2
     - 17.35
   * - vss
     - pad, left end
     - 3
     - 5.1
   * - vrec_p, vrec_reg
     - pad, left end
     - 3
     - 1.0
   * - vrec
     - pad, right end
     - 3
     - 3.9
   * - vrec_n
     - pad, right end
     - 3
     - 1.0
   * - vref
     - inner, left end
     - 2
     - 1.0
   * - hold, s0 to s16, clk, cond_p, cond_n, rise_p, rise_n
     - inner, over the buffers
     - 2
     - 1.0

Supplies and wiring
~~~~~~~~~~~~~~~~~~~

The vss and vrec pins are bars that join two straps each. One pair (qvss and qvrec) feeds the quiet blocks:
it rises at the macro's ends and runs as metal 4 lines across the quiet row and under the bias. The other
(dvss and dvrec) feeds the switch drivers in the channel and climbs the right edge to the buffers' rails. The
two meet only in the pin bars, so no driver or buffer edge current flows in a strap that feeds a
comparator, pkd or the bias. The NMOS pair's vss, which returns the rectified current, joins the driver vss.
The tie ring is drawn with the drawer's ties and has its own strap down to the vss bar. The diodes' outputs
and the regulator's supply leave on vrec_p, vrec_n and vrec_reg straps of their own.

Every strap between leaves is metal 3 where it runs up or down and metal 4 where it runs across, with a via
stack on the leaf's metal 2 pin track. Over pkd, metal 3 rises only in the gap between its two capacitors,
at least 1.34 um from each. Every switch pin rises to its channel track in metal 3, or in metal 2 for a tg's
vss where no cell lies above it. The lower tg of a column and the short have a cell above them, so their en
and vss first jog sideways in metal 2 in the gap, and their vrec shares the upper cell's vrec line. The
buffers' inputs from the sequencer and their sensed outputs go up in metal 2 to the inner edge, and the
switch drives go down in metal 3 to the channel. Each internal net hold_sw and sw0 to sw16 also carries its
schematic name as a text label on its strap.

Checks
~~~~~~

``signoff/solflip_core.toml`` lists the macro with its layout, its schematic (``cells/solflip.spice`` with
``cells/tgbank.spice`` and the leaves' files) and its LEF. DRC (Magic and KLayout), LVS, extraction and
the LEF check pass. Magic extracts 7,873 fF of wiring (``solflip_core.wiring_fF``), where the leaves
extracted alone add up to 5,936 fF. Of the nets that the macro's straps join, p and n carry the most, with
527 fF between them, mostly from plane to plane, which is nothing beside the piezo's 100 nF. Both figures
are from Run H, CI's ``signoff run signoff/solflip_core.toml`` on commit 2c204c5 (extracted, capacitance
only). ``signoff extract signoff/solflip_core.toml
solflip_core`` writes a flat netlist with the schematic's port order, and
hold_sw and sw0 to sw16 keep their names in it.

The planted fault ``tests/faults/solflip_core_column_unbridged.patch`` leaves out the bridge between the a
straps of each tg column, so that the upper switches xs4, xs8, xs12 and xs16 lose their capacitor pins,
which LVS must catch.

Resistance of the capacitor loops
---------------------------------

Only capacitance is extracted, so the metal that carries a flip's current is counted by hand from the
kit's sheet, via and contact resistances (``RESISTANCE RPERSQ`` and the cuts' ``RESISTANCE`` in
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``, and the diffusion
contact, 185 Ohm, in the ``contact`` lines of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``). Every
share and return loop runs through one bootstrapped switch and one plain switch in series, with p, n
and a capacitor's two pins. The budget is 10 Ohm a loop, pins included.

.. list-table::
   :header-rows: 1

   * - Part of one loop
     - Ohm
     - Notes
   * - tgboost: columns, vias and metal 2 straps, a and b sides
     - 0.67
     - 0.33 and 0.34
   * - tgboost: a and b buses to the top edge
     - 1.46
     - 0.95 and 0.51; the macro taps them at that end
   * - tgboost: diffusion contacts
     - 3.0
     - 29 a column at 185 Ohm, 8 fingers
   * - tg: columns and straps
     - 0.34 to 0.62
     - straps tapped at the left or the right end
   * - tg: diffusion contacts
     - 1.6
     - about 0.8 a side
   * - leaves
     - 7.1 to 7.4
     -
   * - macro: the capacitor's two pins and their straps
     - 0.24
     - ka 0.14 (metal 1 and 2, 8.2 um wide and 13.5 um long, into one a bus), kb 0.10
   * - macro: the tgboost's b into its plane
     - 0.01 or 0.15
     - into n in metal 3; into p through 40 via3 cuts (0.09) and 4 um of metal 4, 2.3 um wide (0.07)
   * - macro: the tg's b into its plane
     - 0.01 or 0.11
     - the lower tg into n in metal 3; the upper one into p through its via3 array (0.01) and the metal 4
       sheet over the lower tg (0.10)
   * - macro: the upper tg's a to the kb strap
     - 0 or 0.25
     - the bridge (0.02) and the lower tg's a strap end to end (0.23)
   * - macro: p and n planes with their pins
     - 0.35 to 1.19
     - 12 um wide from the switch's b to the pin, and 0.02 for each pin's tab

Per loop, with the leaves at the top of their range:

.. list-table::
   :header-rows: 1

   * - Loop
     - Planes and pins (Ohm)
     - Rest of the macro (Ohm)
     - Macro (Ohm)
     - Counted total (Ohm)
   * - C1 and C4, share (ka to p, kb to n)
     - 1.19
     - 0.40
     - 1.59
     - 9.0
   * - C1 and C4, return (ka to n, kb to p)
     - 1.15
     - 0.61
     - 1.76
     - 9.2
   * - C2 and C3, share
     - 0.39
     - 0.40
     - 0.79
     - 8.2
   * - C2 and C3, return
     - 0.35
     - 0.61
     - 0.96
     - 8.4

The macro takes at most 1.76 Ohm a loop, inside its 2.6 Ohm, and the worst counted total is 9.2 Ohm, under
the 10 Ohm budget. A strap is counted as its length over its width at the sheet resistance of its metals in
parallel (metal 1 and 2 at 0.125, metal 3 and 4 at 0.047 Ohm/sq), a plane as a 12 um strap from the switch's
b to the pin's tab, so the current is taken to spread over the plane's width, and a via array as its cuts in
parallel (3.41 Ohm a via2 or via3 cut). The outer groups' loops are the longest, since their switches sit up
to 185 um from the p and n pins.

The diffusion contacts are in neither the kit's transistor model nor the extraction, so the simulated
loops miss all of these 8.2 to 9.2 Ohm. The loops bench puts 5 Ohm on each capacitor terminal (10 Ohm a
loop), which stays larger than every counted total. The NMOS pair is not in the loops. Its own metal is
0.55 Ohm a side.

The narrowest metal that carries the current at a share's 7.5 mA peak is a switch column: 1.46 mA/um in
tg's metal 1 and metal 2 columns and 1.58 mA/um in tgboost's, against the kit's 2.8 mA/um DC average at
90 C (6.1 mA/um RMS). tgboost's metal 2 straps carry 1.79 mA/um and its b bus 3.26 mA/um of metal 3
against 6.8 mA/um. In the macro the narrowest metal on a share's path is a tgboost's b where it drops into
its plane, 2.3 um of metal 3 or 4 at 3.26 mA/um against 6.8 mA/um, with 0.19 mA on each of its 40 via3 cuts
against 0.48 mA. Where the ka strap meets an a bus, 3.6 um of metal 2 carry 2.1 mA/um, the kb strap meets
the tg's a strap in 3 um of metal 1 and 2 (1.25 mA/um each), the pin tabs of p and n carry 2.5 mA/um and the
planes 0.63 mA/um. The peak decays in a few microseconds once a flip, so the averages that these limits
bound are far lower.
