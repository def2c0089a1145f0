Free-running sweep refused the slowest code
===========================================

The first run of the model's parameter generator on a clock path with the 6-bit frequency bank stopped at code 0 after 12 CPU minutes: two ck0 edges in the second half of the code's hold, where three were required.

Cause
-----

Each code is held for 16 ns and was timed over the last 8 ns. At code 0 the ring runs at 353 MHz, a period of 2.8 ns, so that window can hold only two rising edges.

Fix
---

Each code is timed over the last 10 ns of its hold, and two edges, one whole period, are enough. Read again from the same run, the 64 codes gave 353 to 604 MHz with steps of 0.69 to 1.08 %.
