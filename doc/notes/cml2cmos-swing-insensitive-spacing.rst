Locked spacing at n = 4 leans on the buffer's swing sensitivity
===============================================================

A preamp cml2cmos whose delay moves only 22 ps between 0.28 and 0.38 V of input swing (against 85 ps for the present buffer) read 18.37 ps of spacing error in ring_lock at tt_1v20_27c and rotator code 4, so the ring did not count as locked. The present buffer reads 14.51 ps there.

Cause
-----

At code 4 the ring's own nodes are 20 to 23 ps off their places at tt (21.6 ps with the present buffer), beyond the 18 ps row before any buffer. The present buffer's delay depends strongly on the swing and shape of its node's waveform, and at this code its delays take about 7 ps of the error away. A buffer that switches on the differential crossing with little swing dependence passes the nodes' error on. Which frequency code the pick lands on also moves the nodes by about 3 ps, because the buffer's load shifts the free-running frequency. Measured with the nominal ring_mismatch bench and ring_lock at tt, schematic:

=================================================  ==============  =========  ============  =============
Buffer                                             delay, 0.28     freq code  nodes, n = 4  clocks, n = 4
                                                   to 0.38 V (ps)             (ps)          (ps)
=================================================  ==============  =========  ============  =============
present                                            85.2            44         21.63         14.51
preamp, 5 um first pair                            22.5            45         20.98         18.37
preamp, 2.5 um first pair                          36.5            43         20.05         16.82
preamp, 2.5 um first pair, 7.2 kohm loads          28.8            44         22.73         19.85
preamp, narrow second pair, half-size inverters    58.5            45         20.22         15.38
=================================================  ==============  =========  ============  =============

Fix
---

The preamp buffer with the 2.5 um first pair was adopted for its mismatch, and ring_lock reads 16.83 ps at tt with it. A buffer with more swing dependence would restore margin but adds delay at the slow corners, and the row then depends on the code the pick lands on. The error belongs to the ring's own nodes (equation (16) of the lock-phase model gives 16.7 ps for Kmax = 0.25), so the spacing line stays a ring question.
