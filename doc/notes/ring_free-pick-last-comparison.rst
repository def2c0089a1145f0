ring_free's pick left its last comparison to a predicted count
==============================================================

``predicted_pick`` in ``surotor/ringchar.py``, which ring_free uses to simulate only the counts that a decision can turn on, checked the last comparison of ``freqpick.pick`` between the code it ended on and the code above. When the pick ends one code above the end of its binary search, the comparison it made was between the search's end and that code, so the check looked at the wrong pair. At ss_1v14_125c run at 125 C the pick ends on code 63, whose count of 514.6 fails its trial, so the search stops at 62 and the pick steps up. The check compared 63 with a code 64 that does not exist, and code 62 kept its predicted count of 508.9. Its distance from 512 (3.1) lies within the margin of 63's (2.6), so the comparison rested on a prediction. The same happened at ff_1v26_m40c run at -40 C, where code 25 counts 513.0 and code 24 kept a predicted 509.2. Both decisions were right: the counts simulated at code 62 and code 24 in the comparison runs of ``ringchar-cpu-time.rst`` are 509.2 and 509.5.

Cause
-----

The check took the code that the pick returns as the code at which its search stopped. The two differ whenever the code above is nearer 512.

Fix
---

``search_end`` replays the binary search on the counts that the pick took, and ``turning_codes`` checks the comparison between that code and the one above, whichever of the two the pick ended on. ``predicted_pick`` and ``bracketed_pick`` both use it, and ``undecided`` is gone. ring_free now simulates code 62 at ss_1v14_125c and 125 C and code 24 at ff_1v26_m40c and -40 C, about 10 CPU s each. ``tests/test_ringchar.py`` checks a pick that steps up, with either code of the comparison counted.
