Band pick pulled by the reference
=================================

The first lane runs picked band 3 at the typical corner and then failed the lock check at code 0, with the ring at a period of 1993.8 ps.

Cause
-----

The band was picked from the ring's frequency with every injector at zero but the reference still running. The reference reaches the ring through the injector pairs' overlap capacitance and pulled each band a few percent towards 500 MHz, so bands 2 and 3 read 498.6 and 501.1 MHz. Held still, they run at 456.9 and 595.6 MHz, and band 3 is far outside the lock range.

Fix
---

The lane bench holds the reference at its common mode while it measures the free-running bands. The pull itself stays in the design and is listed for the band logic: a counter that compares the ring with the reference while both run sees the pulled frequency.
