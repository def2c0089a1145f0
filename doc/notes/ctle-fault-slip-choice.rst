CTLE fault that opened the eye
==============================

The first slip tried for the CTLE fault sized the degeneration capacitor for rs cs = 1 / (350 MHz), without the 2 pi, and drew it as an 80 um square (9.6 pF). On a patched copy of the project the frontend_eye bench at tt_1v20_27c read an eye of 349.7 mV and a main cursor of 407.2 mV, against 312.7 mV and 212.1 mV unpatched, so the slip would not have been caught.

Cause
-----

The ctle_ac fit of the patched stage put the zero at 62 MHz and the degeneration pole at 154 MHz. Above that pole each stage gives its full high-frequency gain, so the main cursor doubled, while the low zero still cuts the channel's long low-frequency tail. A capacitor sized for the peak near 2.2 GHz (13 um square) also left the eye open, at 19.2 mV.

Fix
---

The fault patch drops the decimal point of the degeneration resistor's length (20 um for 2.0 um). Each stage then loses about 11 dB of dc gain and its peaking rises to about 17 dB, and the front end over-equalizes the channel. The frontend_eye eye falls from 312.7 mV to -53.5 mV at tt_1v20_27c and from 335.5 mV to -63.7 mV at ss_1v14_125c.
