Bottom plate wiring narrowed the bank's span
============================================

The first bank put one 0.42 um switch under every unit, with its drain stacked from Metal1 up to the unit's bottom plate. Extracted, the bottom plate of bit 5 carried 18.6 fF of wiring, 9.0 fF of it to vss and 3.1 fF to its own code line.

Cause
-----

While a bit is off, its bottom plate reaches vss only through these parasitics, so they stay in series with the bit's capacitance at code 63 and are gone at code 0, where the switch holds the plate. They lower the highest frequency and so narrow the span, which is 1.616 to 1 at ff and 125 C against the 1.6 needed. The 32 stacks of bit 5, each with pads on three metals, were the largest part.

Fix
---

Each bit has one multi-finger switch (two of 16 fingers for bit 5) under its own plate, with the drains shared between fingers, joined above the switch and stacked up once. Rows of different bits stand 0.6 um further apart. The bottom plate of bit 5 now carries 13.4 fF, 6.5 fF of it to vss and 1.2 fF to its code line, and each switch's shared drains have about half the junction area of the schematic's separate devices. A hand estimate from these capacitances, which takes the node capacitance at code 63 as the bank's swing divided by 0.616, put the span between 1.60 and 1.61 to 1 at ff and 125 C, so it might fall just short of 1.6. The ring_free bench of the CI run before the injector lines were balanced read 1.6037 to 1 there on the extracted ring. The drawing with the balanced injector lines leaves the bank as it was, and its bottom plates of bit 5 carry the same 13.4 fF, 6.5 to 6.9 fF of it to vss and 1.2 fF to the code line (make extract).

The first compact switches joined their drains below the gate bar, and the long drain columns added 3.7 fF of Metal1 to bit 5. With the joint moved above the switch, the switches first sat too high and left their stacks outside the smaller plates, which LVS found open. Their active areas now start 0.9 um above the lower edge of their row's units.
