Front-end characterisation failed its load and noise analyses
=============================================================

The first front-end characterisation at tt ran its transient but stopped with ngspice errors: the slicer-load measurement divided by zero, and the noise analysis reported that no data was saved.

Cause
-----

The slicer load is measured by a one-point ac analysis, and no source in the deck had an ac value, so the slicer's input voltage was zero. The noise analysis ran in the same deck as the transient, whose save list holds only the slicer vectors, and ngspice then keeps no noise data.

Fix
---

The victim's p-side source carries ``ac 1``, which leaves the transient unchanged. The noise analysis runs in a deck of its own without a save list, at the quiet operating point before the transmitters start.
