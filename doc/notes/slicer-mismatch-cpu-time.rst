Slicer mismatch run too long for CI
===================================

The slicer's mismatch deck held eight slicers, each loaded by a kit flip-flop and clocked through kit inverters, and voted on 32 decisions for each of the six calibration steps. A sample cost about 23 CPU minutes, so the 30 samples of the slicer_offset row did not fit in CI.

Cause
-----

Each vote ran 66 ns at a 25 ps step for all eight slicers, and the kit trim gates made up about three quarters of each slicer's devices. In a noiseless transient the 32 decisions at one trim are all the same, so 31 of them carried no information.

Fix
---

The slicer bench is one slicer a sample, with its clock buffer written in transistors, the hand-written flop as its retimer, and selects on hand-written transistors in the slicer. Each vote is one decision. ``signoff sim signoff/lane.toml slicer --corner tt_1v20_27c -j 2`` ran the 30 samples in 5.2 CPU minutes, 10.4 s a sample, with the worst offset 22.2 mV before trim and 2.94 mV after it.
