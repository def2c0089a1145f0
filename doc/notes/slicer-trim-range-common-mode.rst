Trim range short at 0.7 V common mode
=====================================

With 0.15 um trim units the slicer_trim bench read a range of +-54.8 mV at tt and +-52.5 mV at ss_1v14_125c for 0.85 V of input common mode, but only 43.1 mV (tt) and 42.5 mV (ss) at 0.7 V.

Cause
-----

A cap on an integrating node shifts the threshold by about its share of the node's charge times the pair's current over transconductance. That ratio follows the pair's overdrive, so the step falls with the common mode, by a factor of 1.5 from 1.0 V to 0.7 V.

Fix
---

The units are 0.21 um wide. At 0.7 V the range is now 51.0 mV at tt, 50.9 mV at ss and 55.6 mV at ff_1v26_m40c. The price is a mean step of 2.70 mV at ff and 1.0 V, above the 2.5 mV of the trim convention, while every corner at 0.85 V stays between 2.0 and 2.3 mV.

A second switch in series per unit, with the magnitude switch on both sides and the sign switch on one, was also tried to save the OR gates. Its unit acted through the series switch's resistance, which rises as the node falls: the mean step at tt was 0.85 mV, and with wider switches the range at ss fell to 10 mV. It was dropped.
