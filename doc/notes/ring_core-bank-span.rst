Frequency bank spanned too little at ff and 125 C
=================================================

The first 6-bit bank used a unit of 4.5 fF (1.68 um square) with 0.4 um switches. Surveyed with the reference held still, it spanned 1.581 to 1 at ff_1v26_m40c run at 125 C (code 0 at 382.7 MHz, code 63 at 605.1 MHz), below the 1.6 to 1 that the frequency code needs. At ss_1v14_125c run at -40 C the same bank stepped 1.139 % from code 62 to 63.

Cause
-----

The span is the share of the stage delay that the bank's capacitance sets. That share is smallest at ff and 125 C and largest at ss and -40 C, so the corner that limits the span is not the one that limits the step. The two corners left a window of about 3 to 10 % for the unit's size.

Fix
---

The unit is 4.8 fF (1.73 um square) with 0.42 um switches, and the fixed capacitor is 148 fF (9.89 um square) so that code 63 stays near 505 MHz at ss and 125 C. The same surveys read a span of 1.616 at ff and 125 C, 1.613 at ff, 125 C and 1.14 V, and a largest step of 1.207 % at ss and -40 C.
