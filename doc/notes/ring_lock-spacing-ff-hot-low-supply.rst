Spacing at n = 4 beyond 18 ps at ff, 125 C and 1.14 V
=====================================================

ring_lock at ff_1v26_m40c run at 125 C and 1.14 V reads 18.16 ps of spacing error at rotator code 4, so the lock check fails there by its spacing limit, with the period and every phase steady. At the three locked corners the same figure is 14.5 (tt), 15.5 (ss) and 16.6 ps (ff), and at ff with the wcs passives 17.96 ps.

Cause
-----

At n = 4 the node between the two injected ones crosses late by equation (16) of the lock-phase model, 16.7 ps for Kmax = 0.25 (the rotator lock-phase budget). Measured at the ring's own nodes, before the buffers, the spacing error at that corner is 22.7 ps, and the buffers' delays happen to take 4.6 ps of it away. The ring swings only 294 to 306 mV there, its smallest of all corners.

Fix
---

None in the circuit so far. The spacing line of the horizontal eye budget, 18 ps either way, leaves about 1 ps beside equation (16) at the chosen Kmax.
