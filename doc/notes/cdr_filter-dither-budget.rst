CDR dither stayed above the horizontal-eye budget
=================================================

With the filter's first version in the model at tt (``python3 -m surotor.lanemodel tests/cases/model_tt.params --cdr-slow``), the rotator code dithered 8 LSB peak to peak after lock at the reset setting, an update every second clk125 cycle with 1 LSB steps and 2 LSB on a unanimous vote. The horizontal eye came out at 0.11 UI against 0.2, and jitter tolerance at 10 MHz at 0.1 UIpp. Single steps gave 4 to 5 LSB, and an update every cycle with single steps gave 8 LSB.

Cause
-----

The loop runs on for two to three updates after its phase has crossed the optimum, so the smallest step sets the least dither it can reach. With whole-LSB steps that is (2L - 1) LSB or more. The 2 LSB step did not wait for slew either, because without noise nearly every vote near lock is unanimous.

Fix
---

The code is now the top six bits of a phase that moves a fraction of an LSB a vote (CDR_GAIN.proportional, 9/32 LSB at reset), updated every clk125 cycle, and the step on a unanimous vote is gone. The overshoot falls to about 0.84 LSB, and the same model run without ``--cdr-slow`` gives a dither of 3 LSB, a horizontal eye of 0.41 UI and jitter tolerance of 0.9 UIpp at 1 MHz and 0.3 UIpp at 10 MHz at seeds 1 to 3. CTRL.cdr_slow is now cleared at reset, and CTRL.single_step was removed.
