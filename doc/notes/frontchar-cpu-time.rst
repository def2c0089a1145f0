Front-end characterisation over its CPU budget
==============================================

The first front-end characterisation ran 600 bits with a largest time step of 5 ps and took 4.6 CPU minutes at tt, against about two minutes a corner.

Cause
-----

The fit had far more equations than it needs: 121 unknowns a phase against 600 bits, and a time step finer than the 10 ps grid of the responses.

Fix
---

The run sends 360 bits with a largest step of 10 ps. A fit of the first 300 bits of the 600-bit run reconstructed all 600 with 2.7 mV rms error against 2.4 mV for the full fit, so the shorter run loses little.
