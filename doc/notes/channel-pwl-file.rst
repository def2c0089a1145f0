No PWL file in ngspice 45
=========================

A transmitter source written as ``pwl file="bits.txt"`` stopped ngspice 45 with "parameter value out of range or the wrong type" in a scratch deck.

Cause
-----

The V element's PWL takes inline points only. Files are read by the XSPICE ``filesource`` model, which sets no breakpoint at its corners. For 700 bits into resistors it took 0.6 s of CPU against 2.0 s for inline PWL at a 5 ps step, but at a 20 ps step its edges were off by up to 6 % of the swing.

Fix
---

``channel/sources.py`` writes inline PWL text, whose corners are breakpoints. The extra 1.4 s is about 1 % of the channel's own simulation time.
