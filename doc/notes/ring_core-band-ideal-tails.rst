Band capacitors sized on ideal tails ran 10 % fast
==================================================

The band capacitors were first sized in a scratch bench that fed the ring's 20 tails from ideal current sources. With ring_dac, the replica and the same loads, the ring_free bench at tt read 411, 467, 537 and 631 MHz for bands 0 to 3, about 10 % above the scratch figures for the same capacitors, and the tt band that was meant to sit at 500 MHz ran at 537 MHz.

Cause
-----

An ideal source puts no capacitance on a tail. The DAC's sources and switches hold each tail near an AC ground, so a pair switches its full current sooner and the stage is faster.

Fix
---

The fixed and switched capacitors were sized again from ring_free runs at all three corners with ring_dac in place, and again when cml2cmos replaced the 20 fF load estimate (about 3 % faster). The band sizes are fitted only with the whole clock path in the bench.
