Coarse time step turned calibration votes
=========================================

In the second mismatch run of the slicer bench (``signoff sim signoff/lane.toml slicer --samples 2 --seed 7`` at tt_1v20_27c), slicer 0 of sample 70002 began at -10.56 mV and ended at t = +3 with -3.18 mV left, although t = +4 would still have left the threshold below zero.

Cause
-----

The search's 66 ns runs used ``tran 100p`` to save time. Rerunning that sample's netlist with slicer 0 at t = +4 and zero input, 16 ns of cycling gave q = 1 at steps of 10 ps and 25 ps and q = 0 at 50 ps and 100 ps, while the offset search found the threshold at -0.54 mV. The larger steps let the integration error outweigh half a millivolt of overdrive.

Fix
---

The search runs at ``tran 25p``. The two samples were run again directly in ngspice with signoff's netlists: slicer 0 of sample 70002 now ends at t = +4 with -0.55 mV, and the worst trimmed offsets are 1.95 and 2.46 mV. Each residual now lies on the side where its slicer started, within one step. A sample costs about 23 CPU minutes on the shared machine, about 3.4 minutes for each of the six votes.
