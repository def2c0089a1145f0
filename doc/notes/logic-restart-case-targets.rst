Restart case missed its targets
===============================

The first run of the restart case on the repaired logic failed 27 of its 58 checks. The restart meant for the middle of the pick's last count never came, every later wait ran to its limit, and the case spent 3 ms of model time (106 s of CPU). After that was repaired, one check still failed: the pick of the training restarted in INJECT read as unfinished.

Cause
-----

The bench counted the pick's windows from the moment it began to wait, but the status reads after the previous restart take 1.5 us, by which time the first window of the new pick had opened, so the sixth window was never seen. The unfinished pick came from the monitor, which recorded the answer when it saw the state change, one ref125 edge after the wait for INJECT had already returned.

Fix
---

The bench targets the window by the training's own count of windows, records the pick's answer on ``pick_done``, and waits at most 100 us for each target. The case now lands each of its 14 restarts on the planned edge and takes about 16 s of CPU.
