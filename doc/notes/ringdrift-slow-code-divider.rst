Tracking offset count failed at the slow corner
===============================================

In the clean-clone CI run of commit 1fbfc08, the model and lane benches at ss_1v14_125c stopped in the characterisation with "1 divided clock edges where a period needs two". The other corners ran.

Cause
-----

The characterisation counts the tracking ring against the main ring on code 40 for the model's ``track_offset_pct``, with the same run that bench ``tracking_ring`` uses, which also checks that clktrack divides the ring by four. At ss and 125 C code 40 runs near 401 MHz, so clktrack's first edges come late and only one of them falls in the 16 ns run. The division check needs two.

Fix
---

``trackchar.both_rings`` takes ``divided=False`` from the characterisation, which needs only the two rings' frequencies, and bench ``tracking_ring`` keeps the check on the picked code. Read from the failed run's own waveforms, the two rings counted 401.56 and 400.66 MHz there (-0.22 %). A test runs both_rings on a 420 MHz ring with a single clktrack edge, with and without the check.
