Lock runs of band_drift shorter than the lock check
===================================================

band_drift at ss_1v14_125c (signoff sim, extracted ring core) stopped at its first lock check, after the training pick and the first count window, with "a lock check needs 21 readings of 8 clocks, got shape (19, 8)".

Cause
-----

The bench held each rotator code for 20 reference cycles from the operating point. The lock check in ``surotor/ringchar.py`` reads the last 21 reference edges of a segment, after 26 cycles of settling (``LOCK_CYCLES``, 46), since the ring benches judge lock over 20 cycles. A locked run of 20 cycles keeps only 19 readings, and none of them after the ring has settled.

Fix
---

Each locked run starts at ``ringchar.LOCK_CYCLES`` (46) from the operating point, the ring benches' own length. With that one change, the bench as it stood (Python rule, 16 ns count windows of both rings) ran through at ss_1v14_125c: locked at every point, 15.60 ps of spacing error, 0.334 % of residual, 1579 CPU s. The bench on freq_track holds rotator code 4 for those 46 cycles and then code 0 for 35, of which 14 settle after the jump (note "Lock check after a jump of four rotator codes read as a slipping ring").
