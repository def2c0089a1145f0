Self-bias pulled off the trip point
===================================

The first cml2cmos biased each input inverter by a long NMOS and PMOS pair from its own output back to its gate. A scratch transient of that version, with the ring-like source at 0.45 V of swing, gave a duty cycle of 52.3 % at tt, 53.3 % at ss_1v14_125c and 51.4 % at ff_1v26_m40c.

Cause
-----

The weak cross-coupled pair drives the inverter outputs rail to rail, and the pseudo-resistor conducts unequally at the two rails (the NMOS half is stronger). The gate bias settled 170 mV below the output's average at tt, so the inverter switched late on one edge and early on the other.

Fix
---

The gates are biased through the same pseudo-resistors from a shorted replica of the input inverter, whose node sits at the trip point and sees only the input swing. The same transient then read 48.8 to 49.6 % before the output stages were balanced, and the cml2cmos bench reads 49.4 to 50.8 % with the final sizes.
