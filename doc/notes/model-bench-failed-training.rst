Model bench stopped on a lane that never trains
===============================================

With the CTLE fault planted (degeneration resistor ten times long), the model bench at tt exited with an error, because training ended in FAIL with cause prbs and the bench raised on it. Every model row then read "not measured", which is a crash, not a caught fault.

Cause
-----

The bench treated a failed training as a broken run rather than as a measured result. A lane whose eye is closed never reaches PRBS lock, so it has no training time, eye or tolerance to print, but its failure to train is itself the figure.

Fix
---

When either training ends without PRBS lock, the bench prints the state and cause as comments, prints ``train_us`` as the run's length (400 us, a lower bound of the training time) and ``train_failed``, and leaves out the figures that need a trained lane. Row training_time then fails on a measured figure, and the other model rows fail as not measured. The lane bench stops with an error in that case, since the logic found no codes for the transistor lane.
