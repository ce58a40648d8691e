Analog core macro notes
=======================

The macro is described in the Layouts document (section "Analog core macro"). These notes keep the faults
met while its straps were drawn, each with its cause and fix.

Side straps against the end capacitors
--------------------------------------
The first strapped macro failed Magic's capm.11 and KLayout's capm.2b_a at both ends of the bank. The
side straps in metal 3 ran 0.7 um from the bottom plate of the outer tgboosts' capacitors, which sits at
the cell's edge, where 1.34 um from the capacitor and 1.2 um from its plate are needed. The straps now
keep 1.6 um from the bank's edge on both sides.

Via pads
--------
Pads of 0.36 um round a via2 or via3 left 0.08 um of metal on the sides, and KLayout asks for 0.085 and
0.09 um on two adjacent sides. A line that ended at its via also left Magic's via3.4 short of metal past
the cut. Every cut now gets a 0.4 um pad on the metals both below and above it, as wide as the signal
wires, and a lone pad on a middle metal is 0.5 um square for its minimum area.

vref cut off from the regulator
-------------------------------
The first LVS found 245 nets against 244: the vref pin reached no gate, and the regulator's vref input
pair sat on a net of its own. vref's strap stopped 0.3 um below the via pad of its pin, so the pin and its
pad were a net by themselves. The strap now runs into the pad.

Bias outputs in a column
------------------------
The bias's five outputs are pads 0.6 um apart in one column, and a met3 line leaving the column from an
inner pad passes the outer pads 0.24 um away. Each line first steps sideways along the column by up to
0.56 um, so that every line clears every pad it passes by 0.5 um or more.

Capacitor strap of a tg column
------------------------------
The kb strap met the tg's a strap in 3 um of metal 2 alone, 2.5 mA/um at a share's 7.5 mA peak against
the kit's 2.8 mA/um. Metal 1 now joins the strap there as well, which halves it.
