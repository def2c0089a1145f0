Restart planned for PRBS landed in LOCKED
=========================================

The restart case on the logic and bench of 2898d95, run by ``python3 benches/logic.py`` before any change to the bench, failed one of its 58 checks: ``restart_in_prbs`` landed in state 11 (LOCKED) at 572.003 us, one ref125 cycle after the single cycle of PRBS. Every other restart landed on its planned edge.

Cause
-----

The bench timed the end of the lock detector's window as the number of clk125 cycles left times 8 ns. With the transmitter 200 ppm fast the ring follows it and clk125 runs about 1.6 ps short a cycle, so over the 183 cycles left the window ended 0.3 ns before the bench's estimate. With the regenerated tt parameter file of 2898d95 the clk125 edge that ends the window falls just after a ref125 edge, and the 0.3 ns moved it across that edge, so ``cdr_locked`` reached the sequencer one cycle earlier than planned.

Fix
---

The bench keeps the times of the last 64 clk125 edges and times the rest of the window with their mean period. The restart then lands in PRBS at 571.995 us and the case passes all 58 checks.
