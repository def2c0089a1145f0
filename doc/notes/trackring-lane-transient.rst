Tracking ring's cost in the lane transient
==========================================

The lane top instantiates the tracking ring, so the lane bench simulates it and its supply current is inside ``energy_pj_per_bit``. The lane bench at tt_1v20_27c (signoff sim, extracted ring core, schematic elsewhere) reads 0 bit errors in 512, 0 edge-word errors, clktrack at 124.858 MHz (the tracking ring at 499.43 MHz on code 45, where the main ring locks at 500 MHz) and 9.778 pJ/bit, against 7.526 pJ/bit in the last CI run of the lane without it. The 2.25 pJ/bit of difference is 3.75 mA at 1.2 V, as the tracking_ring bench reads (3.75 to 3.82 mA at tt).

The first segment of that lane deck (304 bits) and the same deck without the tracking ring, run side by side with one ngspice thread each, took 456.7 and 352.7 CPU seconds, a ratio of 1.295. Both runs took about 8000 time points (8001 and 8019) and 38253 and 37859 Newton iterations.

Cause
-----

The tracking ring adds 408 PSP devices (the extracted ring core's 103, the dac's 169, the replica's 8, one cml2cmos, two div2, eight bufferload and trackbias) and 34 rppd to the lane's 2699 PSP devices, and every one of them is evaluated at each Newton iteration. The time steps do not change, since the lane's own clocks already set them.

Fix
---

None in this change. A lane deck that leaves the tracking ring out and adds its current from the tracking_ring bench would keep the transient at its earlier cost, as architecture, section Blocks, plans it ("simulated in its own bench, not in the lane transient").
