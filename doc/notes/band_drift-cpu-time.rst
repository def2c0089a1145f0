band_drift above its CPU budget
===============================

band_drift as it stood, with its lock runs at 46 reference cycles (note "Lock runs of band_drift shorter than the lock check") and its simulations one at a time, took 1579 CPU s at ss_1v14_125c (signoff sim, extracted ring core). The architecture's CI budget (section Budgets) is 30 CPU minutes for the tracking ring, band_drift and the mismatch samples together.

Cause
-----

Each count window of the tracker simulated the whole clock path beside the tracking ring for 16 ns, although the tracker reads only the tracking ring: 34 windows took 705 s. Every training and every point had two locked runs of their own from the operating point, each paying the 26 cycles of acquisition: 16 runs took 765 s.

Fix
---

freq_track decides in Icarus (``tests/logic/track_harness.sv``), fed with the tracking ring's frequency at each code that it asks for. The bench counts the tracking ring alone (``spice/trackring.sp`` with the main bias and the main dac's reference diode on ``idac``), several codes in one transient, with 4 ns of settling and a 6 ns window a code. At 125 C and 1.14 V the ring alone read code 60 at 486.492 MHz against 486.652 MHz beside the clock path (0.033 %), at 11 CPU s for two codes against 19 s for one. The three conditions of the path are shared by both directions, so a frequency or a free count of the main ring is simulated once. One locked run a point holds rotator codes 4 and 0, and at the training point the same run steps to the neighbouring code for the phase shift per step. The main ring is counted free once a point, at the code the tracker holds, and the counts of the pick serve at both ends.

The bench then took 686 and 694 CPU s in two runs beside runs of the bench as it stood (1579 and 1548 s), 0.43 and 0.45 of it, which is still above 8 minutes a corner, so its rows run at ss_1v14_125c alone. Of the 686 s, the six locked runs took about 494 s (about 80 s each, 46 cycles of them acquisition from the operating point), the tracking ring 120 s and the main ring's counts 81 s.

.. list-table:: Attempts at ss_1v14_125c, band_drift, one simulation at a time
   :header-rows: 1

   * - Run
     - Change
     - CPU s
     - Result
   * - bench as it stood, lock runs at 46 cycles
     - none
     - 1579
     - locked, 15.60 ps, 0.334 %
   * - first run on freq_track
     - as above, 6 ns and 8 ns a tracking ring code, 8 cycles of settling at code 0, each batch of codes turned towards the nearest code already counted
     - 784, beside the first
     - every check at code 0 failed on drift (note "Lock check after a jump of four rotator codes read as a slipping ring"); two batches ran the wrong way (about 56 s)
   * - tracking ring codes 48 to 55 at 42.5 C, 1.20 V
     - 3 ns of settling and a 4 ns window
     - 21, against 42
     - within 0.037 % of the 6 and 8 ns counts; dropped, since a 4 ns window can hold one edge
   * - the same
     - 5 ns and 4 ns
     - none
     - one edge in a window, no frequency
   * - the same
     - 4 ns and 6 ns
     - 29, against 42
     - within 0.019 %; kept
   * - second run on freq_track
     - 4 ns and 6 ns a code, 14 cycles of settling at code 0, batches in the direction of the tracker's last step
     - 686, beside the first and a second run of the bench as it stood
     - locked, 15.60 ps, 0.334 %
   * - third run on freq_track
     - none, inside a second run of the bench as it stood (1548 s)
     - 694
     - the same figures as the second run
