Bank's low bits weak on the extracted ring
==========================================

With the ring drawn, N1 = 14 and the fixed capacitor at 104 fF, ring_free at ss_1v14_125c run at -40 C (signoff sim) read a largest step of 1.326 % between frequency codes 59 and 60, against the 1.25 % row, while the span at ff_1v26_m40c run at 125 C read 1.603 (extracted ring, Magic, capacitance only).

Cause
-----

The largest steps are the binary carries (59 to 60, 55 to 56, 47 to 48), so the bank's bits are not binary. Solving the surveyed frequencies for each bit's switched capacitance gave, per unit and against bit 5, 0.947 for bit 0, 0.973 to 0.981 for bit 1 and 1.00 to 1.015 for bits 2 to 4, at both corners. While a bit is off its units stay in series with the wiring on their bottom plate, and the one-unit and two-unit plates carry 1.4 and 1.0 fF of it a unit against 0.4 fF for bit 5. The carries and the span cannot be traded with the fixed capacitor alone: a larger one lowers the steps and the span together, and the two limits sit at the two ends of the corners.

Fix
---

The units of bit 0 are 1.765 um square and those of bit 1 1.745 um (4 % and 2 % more capacitance), in the schematic and the layout, with the top row's columns moved to keep 0.6 um between units. ring_free then reads a largest step of 1.243 % at ss and -40 C and a span of 1.6037 at ff and 125 C, and the pick residual stays at 0.323 % and 0.26 % (signoff sim in a copy of the project, extracted ring). The clean-clone CI run at commit 643ce5e reads the same step and span.
