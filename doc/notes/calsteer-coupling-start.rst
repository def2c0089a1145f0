Coupling capacitors charged to the first bit
============================================

The first transient run of the calsteer bench showed CTLE1's outputs 270 mV apart on average, and CTLE2's 215 mV, with the far end sending PRBS7.

Cause
-----

The transmitter's PWL began at the first bit's level, so the operating point charged the 100 nF coupling capacitors to that bit. The offset stays for the capacitors' 10 us time constant, far longer than the run.

Fix
---

The PWL starts at the common mode alone and moves to the first bit after 60 ps. The frontend_cm deck does the same, and the frontend_eye bench holds the waveforms of ``channel/sources.py`` at the common mode until half way to their first edge.
