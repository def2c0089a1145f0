Stopped ring held the simulation at one instant
===============================================

The first run of the band_fail case, with the ring model told to make no edge from frequency code 45 on, ran for more than 10 CPU minutes without model time moving, and its process was ended.

Cause
-----

The ring's edge loop dropped ck0's next rise when the code was at or above the limit and started over. Once the pending falls had passed, the loop found no edge at all, took that as ck0's dropped rise again, and never waited.

Fix
---

The loop first looks for the case with no edge pending and then waits until the code falls below the limit, and only after that drops a rise. The case then takes 0.13 CPU seconds.
