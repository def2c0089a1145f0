A 2 LSB slew step latched the CDR into a limit cycle
====================================================

The first fractional filter took a 2 LSB step once 8 votes in a row had agreed, with a proportional step of 12/32 LSB. In the model at tt (train and jitter-tolerance runs of ``surotor/lanemodel.py`` at seed 1) the code dithered 16 LSB after lock, the logic counted 237 PRBS7 errors, and jitter tolerance was 0 at both frequencies. With a 9/32 LSB step and the run raised to 10 votes the dither was 14 and 17 LSB at seeds 1 and 2. At 15 votes, the longest run the field holds, the loop sat at 2 to 3 LSB until the model's 4 LSB phase jumps, and then stayed in a swing that made 596 and 421 errors.

Cause
-----

A run in slew overshoots by about three slew steps, 6 LSB, before the votes turn. Working that back with 9/32 LSB steps takes about 20 votes in a row, more than the run length, so the return slews too and the swing sustains itself. A disturbance large enough to start one slew run is enough.

Fix
---

The slew step is off at reset (CDR_GAIN.slew_run 0). A 1 LSB slew step after 12 or 15 votes stayed stable through the jumps and raised jitter tolerance at 1 MHz from 0.9 to 1.0 UIpp, with no change at 10 MHz, so it is left as a register setting only.
