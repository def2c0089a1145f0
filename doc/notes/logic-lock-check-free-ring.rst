Free ring reached LOCKED with injection stuck off
=================================================

The stuck_off case (ring deaf to ``inj``, free ring 0.1 % fast at the picked code 45, transmitter 200 ppm fast) was run on the logic of 3e630d9. Both static counts read 1025 and passed, and training went on through CAL and CDR to LOCKED at 55.15 us with cause none and ``rx_valid`` asserted. The design review had expected a failure with cause cdr.

Cause
-----

The lock check only compared counts with 1024 +- 2, which a free ring within 0.2 % of the reference meets. After that nothing in training needs the ring to follow the rotator. The lock detector of the CDR asks only for votes in both directions, which a sampling phase sliding through the bits at 800 ppm (one UI in about 0.63 us) gives, and the PRBS checker needs only 64 error-free words (0.51 us) while the phase is inside the eye.

Fix
---

The lock check gained a third count, CHECK_TURN, with the rotator code stepped by +1 every ref125 cycle. A locked ring counts 4 more than at code 0, a free ring the same, and training passes only on a gain of 3 to 5. On the repaired logic the stuck_off case ends in FAIL with cause lock in CHECK_TURN (turning count 1025 against 1025 at code 0), and the prbs7 case reads a gain of 4.
