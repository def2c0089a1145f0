Lock-phase shift with the wrong sign
====================================

The first parameter file put the lock phase 38 ps earlier for a ring one percent slower, where injection locking makes a slower ring lag.

Cause
-----

The generator took the difference of the rotator budget's phase tables at -0.5 % and +0.5 % residual. Those tables count rotation, which moves the clocks earlier, not the clocks' time after the reference.

Fix
---

The generator turns the sign, so ``ring_shift_ps_per_pct`` is +37.9 ps at tt. The run with the wrong sign was stopped before it wrote a file.

The parameter is now measured on the transistor clock path (``shift_per_percent`` in ``surotor/ringchar.py``, from the locked step shift between two adjacent frequency codes and their counts). The test that held the generator's sign was removed in commit 373a0cf, when the parameter moved to the characterisation, and with the sign flipped all 367 tests of commit 3e630d9 passed. ``test_slower_ring_locks_later`` in ``tests/test_ringchar.py`` now gives known answers (a code step 1.2 % faster that moves the clocks 24 ps earlier is +20 ps a percent) and fails on either sign flip, in the step shift or in the division.
