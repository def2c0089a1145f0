Every random stream of the model drew the same numbers
======================================================

Runs of the lane model with seeds 1 to 4 gave the same jitter on every clock edge, the same slicer noise and the same divider start states, and so the same figures to the last digit.

Cause
-----

Each block built its random stream with ``new(int_plusarg("seed", 1) * 7 + 1)``. Under Verilator 5.046 the constructor received 1 for that expression, whatever the seed, so the ring, all eight slicers and the dividers started from one state and the eight slicers drew identical noise.

Fix
---

Each block computes its seed into a variable first and passes the variable to ``new``. A run with seed 2 now differs from seed 1 in every jittered sample.
