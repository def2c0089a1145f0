Settling search in ring_lock never ended
========================================

The first scratch run of the ring_lock deck at tt ran for ten minutes of CPU without printing a figure and was stopped.

Cause
-----

The control block read ``tstop`` and the reference period as vectors, but a ``.param`` is not visible there. The transient was never run, every measure failed, and the loop that walks back through the cycles after the code step had no bound other than a time that never became valid.

Fix
---

The deck passes the values it needs to the control block with ``.csparam``, and the settling search stops after 200 cycles whatever it finds. A failed measure inside the loop leaves a zero crossing time, which counts as a cycle outside 5 ps, so it can only lengthen the reported settling time.
