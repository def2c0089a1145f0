Repaired pick still counted the code above twice
================================================

The first version of the repaired search in freq_pick, as written, kept the count of a rejected bit 0 but still gave the code above its own window whenever bit 0 was accepted. ``surotor/freqpick.py`` takes that count from its cache, so the two would have differed by one window on every accepted bit 0. The version was changed before any run compared them.

Cause
-----

The code above the result of the binary search has, as its lowest set bit, the lowest bit that the search rejected, and every lower bit set. It is therefore always the last trial that was rejected, whichever way bit 0 went, and its count is already known. The only code that may still need a count is code 0, when no bit was accepted.

Fix
---

freq_pick keeps the count of every rejected trial and decides between the best code and the code above without a further window, except for code 0. ``tests/test_freqpick.py`` compares the logic with the routine on tables for each ending, bit 0 accepted and rejected among them.
