Bias outputs drifted with the supply corner
===========================================

The first bias block was a plain NMOS mirror from ``iref`` into a PMOS diode, with 1 um devices. Its outputs gave 53 uA at tt and 56 uA at ff_1v26_m40c into the CTLE diodes, and 2 um devices brought ff only to 54 uA.

Cause
-----

The NMOS sink's drain sits at vdd less the PMOS diode's vsg (0.57 V at ff) while the reference diode's drain sits at its own vgs (0.35 V). The short devices' drain conductance turned that 0.2 V into the error. The PMOS side, whose drains differ by less, was within 1 %.

Fix
---

The reference and the sink are cascoded, so the sink's drain follows the reference diode's. The ctle_ac bench, run at the three corners, reads 49.4 to 50.7 uA on every output.
