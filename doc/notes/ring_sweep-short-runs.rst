Code sweep flagged a locked code as unlocked
============================================

The 64-code sweep of ``scripts/ring_sweep.py`` at tt, with 36 ns runs, reported code 15 as not locked, although its phase lay on the curve of its neighbours.

Cause
-----

Each run of the sweep locks from start-up. Code 15 took 21.6 ns to come within 5 ps, and the lock check of a 36 ns run looks back to the reference edge at 22.5 ns, so the check still saw the end of the acquisition.

Fix
---

The sweep's runs last 48 ns. A run of code 15 at 48 ns reads locked, with the o0p phase 0.3 ps from the 36 ns run, so the INL of that sweep stands.
