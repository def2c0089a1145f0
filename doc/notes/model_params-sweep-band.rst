Rotator sweep ran on a band outside the lock range
==================================================

The first run of the model's parameter generator at tt swept the rotator codes with the ring at 425.7 MHz, 15 % below the reference, where it cannot lock.

Cause
-----

The committed ring has only the two band bits. The generator picked a 6-bit code from frequencies whose fine codes it interpolates between the measured bands, found code 31 nearest 500 MHz, and drove that code's band bits, which are those of band 1.

Fix
---

Without a fine bank the rotator sweep runs on the measured band code nearest the reference (32 at tt, 505.4 MHz), and the file names that code as the table's frequency code. The lock-phase shift then carries the table to the interpolated codes.
