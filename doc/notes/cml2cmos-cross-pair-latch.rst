Cross-coupled pair latched the input stage
==========================================

With the cross-coupled pair near the input inverters' width (0.8 and 1.2 um), scratch transients lost the output at every corner with 0.4 V of swing, and at ss_1v14_125c with 0.5 V. At half that width (0.4 and 0.6 um) and 0.4 V of swing, the duty cycle at ss was 53.5 % and the falling delay 432 ps, against 312 ps with the final pair at 0.45 V.

Cause
-----

The input inverters see a fixed gate bias at DC, so only their output conductance loads the pair. A pair stronger than about a quarter of them has a loop gain above one and holds a state, which the input must then overturn on every edge. The hysteresis makes the delay depend on the swing.

Fix
---

The pair is 0.2 and 0.3 um, a quarter of the input inverters. It still cuts the duty shift that a 30 mV common-mode ripple at 1 GHz causes by about 40 % (0.9 % against 1.5 % at tt, 1.2 % against 1.9 % at ss, in the scratch run without the pair), which is why it stays.
