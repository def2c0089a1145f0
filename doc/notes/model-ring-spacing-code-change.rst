Ring model kept the slow ring's spacing when the code and injection came together
===============================================================================

With Kmax = 0.18 the model bench at ss_1v14_125c stopped in its open-loop eye run with the assertion "clock 7 out of order" at the first ck0 edge, 2089 ps into the run.

Cause
-----

The ring model powers up free-running on frequency code 0 (about 320 MHz at ss), with the clocks spaced by an eighth of that period, so ck7 sits 2734 ps after ck0. The bench sets frequency code 62 and rotator code 1 together, and the model kept the old spacing and let it settle towards the injected one with the ring's settling constant. With the constant at 2964 ps (it was near 2070 ps with Kmax = 0.25), ck7 was still 2371 ps after ck0 at the first edge, beyond the period.

Fix
---

A change of frequency code scales every clock's spacing by the ratio of the free-running periods at once, as the bank does to a free ring, before the injection pulls it to the locked spacing.
