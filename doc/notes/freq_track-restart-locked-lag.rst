Tracker took up tracking again on the restart that cleared it
=============================================================

The track_restart case was run on the first version of freq_track with the lane model at tt (``tests/cases/model_tt.params`` of ed750fd with ``ring_table_c = 27``, ``ring_drift_pct_per_c = -0.075`` and ``track_offset_pct = 0`` added by hand for a scratch run, before the drift was measured). The restart was written 20 us after a ramp of 20 C, 1.5 us later TRACK_STATUS read 0x80 (tracking, code 0) and the ring ran on code 0 while the pick had its first trial at code 32. The next training failed in CHECK_ZERO with cause lock (LOCK_COUNT 715), because the tracker held the ring at code 0 through the whole training.

Cause
-----

``locked`` comes from train_seq's register of ``state == LOCKED`` and falls one ref125 cycle after the restart edge. The restart cleared freq_track on that edge, and on the next edge freq_track saw its enable and the stale ``locked`` and started tracking again from the pick's cleared code.

Fix
---

freq_track starts tracking only once ``locked`` has been high on two edges in a row (its own register ``locked_last``, cleared by the restart too). The track_restart case then passed all 20 checks: TRACK_STATUS and TRACK_TRAIN read 0 after the restart, the ring followed the pick at code 32, and the next training reached LOCKED and tracked again.
