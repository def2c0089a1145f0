Crossed-corner runs drew mismatch on every bench
================================================

The first ``make crossed`` passed ``--samples 4`` to one ``signoff sim`` of all the benches, for the slicer's mismatch rows. Every bench then ran four mismatch samples at each crossing instead of one nominal run, and the crossings ran one after another, with the retiming bench at ss and -40 C alone taking about 12 minutes each time.

Cause
-----

``signoff sim`` gives a bench that no chosen row names the sample count of the command line, so the option reached the nominal benches too.

Fix
---

Each crossing runs its nominal benches in one ``signoff sim`` and the slicer, whose deck draws mismatch, in another with ``--samples 4``, and all eight run side by side. The whole target then took 11 minutes of wall time.
