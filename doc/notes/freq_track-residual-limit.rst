Tracker limit at 0.75 of a step let the residual pass 0.94 %
===========================================================

The track_ramp case (trained at -40 C, -40 to 125 C in 2 ms and back in 2 ms, ``tests/cases/model_tt.params`` with the measured drift of -0.0813 % per degree) was run with TRACK.limit at 8 counts of the 1024-cycle window, 0.75 of the table's largest step (1.075 %, between codes 62 and 63) rounded down. It passed every check but one: no PRBS error, no unlocked clk125 edge, 28 steps, every step and its rotator correction on one edge, every estimate and decision equal to the bench's. The largest estimate was 9 counts (0.879 %) and the largest true residual, from the table at the code and temperature that the bench drove, 1.033 %, above the 0.94 % that the architecture allows.

Cause
-----

The limit bounds the estimate, not the residual. The estimate is off by up to a count from each of the two training counts and from the window's own count, up to 0.29 % together, and it describes the window just ended while the ring drifts by about 0.06 % a window at this rate. A limit at 0.75 of the step left 0.06 % for all of it.

Fix
---

The logic bench writes the limit as half the largest step, rounded up (6 counts, 0.59 %), the least that cannot cycle, because after a step the residual lies inside the limit on the other side only if the step is at most twice the limit. The same case then passed all 19 checks with 28 steps, a largest estimate of 8 counts (0.781 %) and a largest true residual of 0.861 %. The logic itself was not changed, since the limit is the register TRACK.limit.

.. list-table:: Attempts, track_ramp at tt, seed 1
   :header-rows: 1

   * - TRACK.limit
     - Steps
     - Largest estimate
     - Largest true residual
     - Failed checks
   * - 8 counts (0.75 of the largest step)
     - 28
     - 0.879 %
     - 1.033 %
     - residual_bound
   * - 6 counts (half the largest step, rounded up)
     - 28
     - 0.781 %
     - 0.861 %
     - none
