Mismatch row refused with one sample
====================================

The first clean-clone CI run after the clock path's benches were added stopped the lane sign-off before any bench ran: "the [[spec]] row 'ring_mismatch_spacing' needs samples, 2 or more". Every fault then reported that its spec did not run without the fault either.

Cause
-----

The row had been cut from two samples to one to bring the new benches nearer their share of the CI budget. The sign-off takes a row with samples only from two samples up.

Fix
---

The row runs two samples again, the fewest that the sign-off takes, and the budget's reference manual says what two samples resolve. The next clean-clone run (commit 5e31195) ran both, at 349 and 347 CPU s.
