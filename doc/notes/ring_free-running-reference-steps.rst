Code steps scattered with the reference running
===============================================

The first ring_free surveyed the carry codes with the reference running. At tt_1v20_27c run at 125 C the steps came out in no order: 0.835 % from code 61 to 62 and 1.107 % from 62 to 63, where the neighbouring carries read 0.95 %. The step from 62 to 63 was close to the 1.25 % limit.

Cause
-----

Even with every injector off, the running reference moves the ring's period by up to about 0.1 % from one cycle to the next, at the beat between the ring and the reference. A window of 8 ns holds only part of a beat at these codes (512 to 552 MHz), so each code's reading carried its own share of the modulation.

Fix
---

The survey that shows steps, span and monotonicity holds the reference still, and the pick's counts keep it running. The same corner then stepped smoothly from 0.916 % (code 55 to 56) to 1.006 % (code 62 to 63).
