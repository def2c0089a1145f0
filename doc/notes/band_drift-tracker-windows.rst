Tracker's windows too few for a point of the path
=================================================

The first band_drift run at tt_1v20_27c (signoff sim, extracted ring core) stopped at the second point of the warming path (42.5 C, 1.20 V) with "the tracker still stepped after 4 windows". It had trained at -40 C and 1.26 V on code 39 and stepped to 43 in four count windows.

Cause
-----

The path has three points, so each is about 80 C and 60 mV from the last. At about -0.075 % a degree that is some six percent, or five to seven steps of the code, and the tracker takes at most one step a count window. Four windows a point stood for a temperature that moves four times faster than the tracker can follow.

Fix
---

Each point allows twelve windows. The next run took seven steps to code 46 at the middle point and eight more to code 54 at 125 C and 1.14 V, and at ss_1v14_125c six and seven steps (49 to 62).
