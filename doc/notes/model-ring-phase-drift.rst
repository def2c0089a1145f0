Ring model settled away from its phase table
============================================

With injection on from reset, the open-loop model placed ck0 88 ps away from the phase that the table gives for the code, so two rotator codes one UI apart sampled at different places in the eye.

Cause
-----

Each rising edge was placed one reference period after the previous one, corrected by the change of the ring's phase over a nominal period. While the phase slews into lock at the lock range (8.4 % of the period, about 170 ps a cycle), the phase was evaluated at the nominal instant rather than at the edge itself, and the difference added up over the slew.

Fix
---

Every edge is solved against the reference grid: the edge of cycle n is placed where t = REF_START + n x 2 ns + phase(t), by four fixed-point passes. An edge can no longer drift from the state that the ring holds, and the test of the model's times checks all eight clocks against the table to 0.5 ps.
