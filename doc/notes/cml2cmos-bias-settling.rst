Duty cycle read before the bias settled
=======================================

The first cml2cmos bench read a duty cycle of 51.5 % at ss_1v14_125c. A longer scratch transient of the same netlist read 53.0 % at 20 ns and 48.9 % at 94 ns.

Cause
-----

The gate bias pseudo-resistors (0.15 um wide, 2 um long, NMOS and PMOS alike) took several tens of nanoseconds to charge the coupling capacitors at ss, and the bench measured at 26 ns. They also rectified the input swing, since the NMOS half is far stronger than the PMOS half: the settled gate average sat 30 to 39 mV above the replica's trip point across the corners.

Fix
---

The pseudo-resistors are 1 um long and the PMOS half is 0.5 um wide. The gate average now sits within 5 mV of the trip point, the bias settles within 20 ns at ss, and the bench measures from 40 ns. The output PMOS widths were then reset for the duty cycle (xp2 2.1 um, xp3 6.4 um).
