Lock-phase shift with the wrong sign
====================================

The first parameter file put the lock phase 38 ps earlier for a ring one percent slower, where injection locking makes a slower ring lag.

Cause
-----

The generator took the difference of the rotator budget's phase tables at -0.5 % and +0.5 % residual. Those tables count rotation, which moves the clocks earlier, not the clocks' time after the reference.

Fix
---

The generator turns the sign, so ``ring_shift_ps_per_pct`` is +37.9 ps at tt, and a test requires a slower ring to lock later by 30 to 50 ps a percent. The run with the wrong sign was stopped before it wrote a file.
