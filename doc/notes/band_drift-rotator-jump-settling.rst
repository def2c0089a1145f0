Lock check after a jump of four rotator codes read as a slipping ring
=====================================================================

The first band_drift run on freq_track (ss_1v14_125c, signoff sim, extracted ring core) held each checked point in one locked run: rotator code 4, moved by the tracker's correction, for 46 reference cycles from the operating point, then code 0 for 29 cycles, 8 of settling and the lock check's 21 readings. Every check at code 4 passed, and every check at code 0 failed on drift alone, at 1.46 to 2.60 ps over the window against 1 ps, with 1.94 to 9.66 ps of spacing error.

Cause
-----

After the jump the clocks approach their new phases from about 130 ps away with a time constant of about two reference cycles (ck0 of the run at 125 C, code 62: 70 ps off one cycle after the jump, 1.9 ps after eight, 0.2 ps after thirteen). Eight cycles left up to 2 ps of the approach inside the lock check's window.

Fix
---

Code 0 is held for 35 cycles, 14 of them settling, where less than 0.1 ps of the approach remains.
