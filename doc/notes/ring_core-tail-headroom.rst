Pair sources left the DAC no headroom at ss
===========================================

With the ring's pairs at the minimum length (0.13 um, 1 um of width for each unit), the scratch ring at ss_1v14_125c held its tails at 0.40 V, at tt 0.48 V. The DAC's switch and 2 um source need about 0.35 V at ss, which left the sources at the edge of saturation.

Cause
-----

The lv NMOS has a higher threshold at 0.13 um than at longer lengths, and with a gate near vdd the tail sits one vgs below it.

Fix
---

The pairs use 0.3 um and 1.2 um of width for each 10 uA. At 12.5 uA per um a device needs about 55 mV less vgs at ss, and the tails rose to 0.50 V at ss and 0.58 V at tt in the same bench. The longer pairs add gate capacitance, which the fixed capacitor gives back.
