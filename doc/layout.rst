Active diode layout
===================

The active diode (``ad``) is the one drawn block. ``layout/ad.py`` draws it with gdstk from the devices of
``cells/ad.spice`` and writes ``build/gds/ad.gds`` (``make layout``). The GDS is built, never committed.
``doc/ad_layout.png`` is KLayout's rendering of that GDS with the kit's layer properties, made by
``make layout-png`` (``layout/png.py``).

.. image:: ad_layout.png
   :width: 600

The script has its own small device drawer for two shapes: vertical poly fingers with contacted columns,
and a horizontal gate over vertical diffusion strips for the long-channel devices. It places the devices in
rows by hand and runs every terminal straight up or down in metal 1 to a metal 2 track in the channel
between two rows. Nets that reach more than one channel go through a metal 1 spine on the left edge. The
script stops if two drops of different nets would touch.

Floorplan
---------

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
---------------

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
-------------------------------------

The limit bounds the sigma of the offset over mismatch samples, and the layout cannot lower the random
part. Its job is to add no systematic part. With the three devices side by side in the order xm1a, xm1b,
xm2 at the same 11 um pitch, the in-side centroid would lie 16.5 um from xm2, and a linear threshold
gradient of g mV/um would shift every part's offset by 16.5 g mV. In this layout the two centroids
coincide and a linear gradient cancels to first order, in the pair and in the mirror array.

The random part is close to the limit. ``signoff run signoff/ad.toml`` gives a sigma of 3.11 mV over the
row's 30 fixed-seed samples on the extracted block, where the schematic gave 2.69 mV over the same seeds.
The nominal offsets agree (12.55 mV extracted, 12.65 mV schematic, ``signoff sim signoff/ad.toml offset
--samples 0``). The extracted netlist lists its devices in another order and holds six dummies, so the
same seeds draw other values. Over 200 samples (``--samples 200``) the sigma is 3.04 mV extracted and
3.19 mV on the schematic, so the two agree and 30 samples are a noisy estimate of about 3.1 mV.

Checks
------

``signoff/ad.toml`` runs Magic's and KLayout's DRC, netgen's LVS, Magic's capacitance extraction and the
offset row on the extracted block alone (30 fixed-seed samples at typical). Its planted fault leaves the tie out of xm2's well,
which LVS must catch as a floating body. In ``signoff/solflip.toml`` ad has its layout key, so every
bench that uses it simulates the extraction.
