Trim enables driven unequally
=============================

In a trial of current trim units, each side's units reached the tail through one enable device, the intp side's gated by the sign inverter's output and the intn side's by the trim5 port. A scratch deck at ss_1v14_125c with the temperature at -40 C read +52.3 mV at t = -31 and -29.9 mV at t = +31.

Cause
-----

The 2 um enable couples the tail's fall at every clock edge into its gate. The trim5 port was a stiff source in the bench, while the sign inverter's output moved with the kick, so the two sides' enables conducted differently.

Fix
---

Both enables were driven from matched inverters (the sign and its complement), and the same deck read +38.4 and -37.7 mV. The feet of the slicer's capacitor trim are driven the same way, so the trim5 port drives only the sign inverter.
