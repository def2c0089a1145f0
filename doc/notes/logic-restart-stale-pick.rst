Restart left the frequency pick running
=======================================

The restart case was run on the logic of 3e630d9 with the lane model at tt. A restart one cycle after the third count of a pick had opened was followed by a training whose pick counted codes 44, 46, 45 and 45 and never code 32, because the search of the interrupted training simply went on. In a second run, a restart 511 cycles into the count of CHECK_ZERO was followed by INJECT 4.4 us later with no pick count at all, which is the failure of design review DR26. LOCK_COUNT and the pick count in FREQ also kept the previous training's values after every restart.

Cause
-----

The restart reset train_seq alone. freq_pick stayed in its search or in its lock-check count, and the next ``done`` it gave, for a count of the previous training, was taken by the new PICK as the end of a pick.

Fix
---

The restart pulse clears freq_pick (window, search, code, counts and ``done``) on the same ref125 edge as train_seq, and train_seq clears the lock counts, the cause and the training time. The data side is reset with ``data_run`` as before. The restart case now restarts in every state of training and requires each next pick to count the first training's codes from code 32, with every status cleared.
