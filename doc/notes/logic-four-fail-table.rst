Ring table for the lock failure at code 4
=========================================

The four_fail case makes the ring deaf to ``inj`` at rotator code 4 alone, so the count at code 4 is the free ring's. The count must fall outside 1024 +- 2 while the pick still lands on the code that ``surotor/freqpick.py`` gives, and the bench scales the ring table so that the free ring at the picked code runs a chosen fraction fast.

At 0.5 % the routine itself moved to code 44 and the bench stopped with an error before any run. At 0.4 % the routine kept code 45, but the logic picked 44 (``pick_routine`` failed, and the count at code 4 read 1019, the free ring at 44). At 0.3 % both pick 45, the count at code 4 reads 1027 and the case passes.

Cause
-----

The routine compares real counts and the logic whole counts. At 0.4 % the counts of codes 45 and 44 were 514.05 and 509.4, which read as whole counts can lie equally far from 512, and a tie keeps the lower code. The free ring at the picked code can be outside the static window only by the pick's half step (about 0.45 % at tt), so the case has little room either way.

Fix
---

The table is scaled to 0.3 % fast at the picked code (``DEAF_OFFSET``), which is about where the tt table already is (501.49 MHz at code 45). Code 45 then counts 513 or 514 and code 44 508 or 509, so no reading ties, and the free ring counts 1027 or 1028 at code 4.
