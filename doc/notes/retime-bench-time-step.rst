Retime bench capped at a 5 ps step
==================================

The first retime deck ran ``tran 5p`` and took 9.5 minutes for 40 ns at tt, which put the 282 ns run near 70 minutes a corner.

Cause
-----

ngspice takes the print step as the largest internal step when none is given, so every 2 ns cycle cost at least 400 points, although the circuit is idle between edges.

Fix
---

The deck runs ``tran 100p``, and the step grows between edges. The same 40 ns took 3.8 minutes and the whole run takes about 30 minutes a corner. What is left is the cost of about 1300 PSP devices at roughly 13 ms a Newton iteration.
