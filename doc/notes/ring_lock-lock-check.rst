Lock check failed on a slow unlocked ring
=========================================

The lock-range search of ``scripts/ring_sweep.py`` at tt stopped at a reference offset of +18 %, where ring_lock's measure ``ring_b`` found nothing and ``signoff sim`` voided the run.

Cause
-----

The check counted as many ring cycles as reference cycles in a window of the reference's length. A ring left behind by a faster reference makes fewer cycles in that window, so the last crossing that the measure asked for was never reached.

Fix
---

Lock is judged from the phase, which needs no count: the o0p phase at each of the last ``lockcycles`` reference edges must lie within 5 ps of the final one. The printed ring frequency counts only half as many of the ring's own cycles, which a ring down to half the reference's frequency still makes.

The check by three readings and 5 ps was later replaced by a window of 20 reference cycles, because it passed a ring slipping by 1 ps a cycle (design note "Lock judged over a few nanoseconds").
