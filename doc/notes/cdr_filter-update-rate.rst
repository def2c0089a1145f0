CDR dithered past the eye at one update a cycle
===============================================

The first logic-bench run with the model at tt (``tests/cases/model_tt.params``) reached LOCKED at 54.8 us, but the PRBS checker then lost lock again and again, with 81 bit errors in the 22 us after LOCKED at 200 ppm. The rotator code swung over 12 LSB with a period of about 14 updates.

Cause
-----

The filter updated every clk125 cycle. A code change reaches the words that the filter reads about three updates later, because the demultiplexer's latency (5.6 ns), the 8 ns that a word spans and the ring's settling come on top of the decoder's register. Near lock almost every vote was unanimous, so the loop moved 2 LSB an update for three updates before it saw its own step, and the swing took the data clocks within a quarter UI of the crossings.

Fix
---

CTRL.cdr_slow is set at reset, so the filter updates every second cycle with the votes of both words. The latency falls to about two updates, and the prbs7 case runs error-free with a dither of 8 LSB peak to peak at 0 ppm. CTRL.single_step (1 LSB steps only) was added for the model bench, because it brings the dither to 5 LSB at the cost of the slew for the 10 MHz stretch.
