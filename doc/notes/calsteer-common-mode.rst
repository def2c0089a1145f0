Dummy pair at vdd moved CTLE1's output common mode
==================================================

With the dummy pair's gates tied to ``cal``, CTLE1's output common mode fell by 35 mV when cal was asserted (scratch operating-point runs of term, CTLE1, calsteer and CTLE2 at tt).

Cause
-----

At vdd the dummy gates lift the tail drains from 0.31 V to 0.57 V. The tails' drain conductance then adds about 10 % to their current, and the loads drop that much more.

Fix
---

The dummy gates are driven from a copy of the termination's ``vcm`` divider, switched on by ``calb``, so the tails keep the drain voltage of normal operation. With no data the shift fell to 3 mV at CTLE1 and under 1 mV at CTLE2 at every corner (operating points of the same circuit). With PRBS7 arriving at 800 mVppd the calsteer bench reads 2.7 to 3.7 mV at CTLE1 and 6.5 to 7.6 mV at CTLE2 over the three corners. Most of the latter is the large data signal itself moving the common mode in normal operation.
