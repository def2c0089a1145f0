Resized pairs off the drawing grid and vias too close
======================================================

With N1 = 14 the internal pairs went from one finger of 3.75 um to four fingers, and the kit's DRC deck then found 416 Metal1, 80 Metal2, 208 Via1, 80 Via2 and 8 Metal3 shapes off the 5 nm grid, and four Via2 pairs 0.2 um apart (V2.b) at the top pair row of every stage (``signoff run signoff/ring_core.toml --only drc,lvs,pex``). LVS still matched.

Cause
-----

A finger of 4.725 um (18.9 um over four) puts the gate and drain lines, which sit at half a finger's width, on 2.5 nm. The taller rows moved the loads' lower contact line onto the drain line of the top pair row on the same output spine, and both took a Via2 there.

Fix
---

The internal pairs are 18.88 um (4.72 um fingers) and the complement pairs 20.24 um (5.06 um fingers), in the schematic and the layout. The layout script leaves out a via closer than the via spacing to one already drawn on the same level, since both metals already overlap there, and LVS would find any net that this left open. The deck then finds no violation.
