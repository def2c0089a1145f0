Clock spacing under mismatch on the drawn ring
==============================================

Bench ring_mismatch ran 30 mismatch samples of the clock path at tt_1v20_27c with the ring core extracted from its layout (N1 = 14), over all 64 rotator codes. Every sample missed the 18 ps spacing line of the horizontal eye budget: the worst spacing error over the codes read 30.16 ps on average and 21.58 to 39.68 ps, and 23 of 30 samples failed the lock check at codes 0 and 4 on spacing alone, with period and phases steady in all 30. A clock deviated from its even eighth by 5.80 ps sigma about the samples' mean, so 3 sigma is 17.41 ps, against 15.6 ps on the earlier ring (N1 = 2, schematic, codes 0 and 4 only).

Cause
-----

Without mismatch the drawn ring's worst spacing over the 64 codes is 16.06 ps at tt (model bench, last clean-clone CI run), which leaves 1.94 ps of the line for mismatch. The gap between two adjacent clocks spreads by about 1.4 times a clock's sigma, some 8 ps, so the worst of the eight gaps over 64 codes passes 18 ps in every part. The mean pattern over the samples reaches 11.68 ps for a single clock.

Almost all of a clock's deviation holds at every code (5.78 ps sigma, against 0.58 ps that changes with the code), so the injector units of ring_dac play little part and the ring stages and the buffers set it. At codes 0 and 4 the ring nodes deviate by 3.07 ps sigma, and the buffers' delay by 7.00 ps, of which 2.75 ps is common to a sample's eight buffers and drops out of the spacing. The node and buffer deviations are partly opposed (correlation -0.44). Runs with the kit's mismatch kept in some blocks alone, under seed 4's header, put most of it in the buffers. The clocks' deviation common to every code was 4.69 ps rms over the eight clocks with mismatch in the eight cml2cmos alone, 1.53 ps with it in their input pairs (xp1p, xp1n) alone, and 0.99 ps with it in ring_core, ring_dac, bias and replica, against 0.83 ps without mismatch and 5.46 ps on average over the 30 samples. A change of the kept set changes the kit's draws too, so each of these runs is a sample of its own and not a part of sample 4, and the ring nodes' deviation in the full samples comes in good part from the buffers that load them. The buffers' mismatch therefore dominates, and most of it lies beyond their input pairs, in the second PMOS pair (6 by 0.13 um), the back end's inverters and replica, and the rppd loads and tails, which were not separated.

Fix
---

The bench now reads the whole phase table in each sample, where it read codes 0 and 4 only, and runs on the drawn ring. ``make ring_mismatch`` writes the run's summary into ``doc/ring_mismatch.txt``, from which the model takes ``ring_spacing_mismatch_ps`` (3 sigma of a clock's deviation) into the horizontal eye and, as it did not before, into the jitter-tolerance estimate. Row ``ring_mismatch_spacing`` holds the worst spacing of two samples to 18 ps in CI. Those two samples cost about 530 CPU s, against the plan's share of about 300 s on this machine for the phase-mismatch samples (architecture, section Budgets). The ring and the buffers are not changed here. The proposed change is to the cml2cmos buffer: the devices after its input pair, first the second pair at minimum length, made longer and wider for matching (four times the area halves their threshold sigma), with per-device runs of the kind below to find the one that dominates before the change. Mismatch alone cannot be cut far enough, because the design's own pattern already takes 16.06 of the 18 ps, so a clock sigma of 1.5 ps still spreads the gaps by about 2 ps. The spacing line also needs less of equation (16) at the weakest codes, or a per-clock trim of the buffers' delay that the logic sets at training.

Runs
----

Every ngspice figure below comes from ``signoff sim signoff/lane.toml ring_mismatch --corner tt_1v20_27c`` with the samples given, on commit ed750fd with the 64-code bench, at most two ngspice runs at a time on a machine shared with other work. The rms of the deviation common to every code is taken over the eight clocks about the 30 samples' mean pattern. The per-block runs gave every MOS, cmim and rppd instance outside the kept blocks ``mm_ok=0`` in a copy of the sample's cell netlist and ran the bench on it by hand.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - 30 samples, ``--samples 30 -j 2`` (the command of ``make ring_mismatch``), 64 codes a sample
     - the figures above and ``doc/ring_mismatch.txt``; 4057 s of wall time and 7933 CPU s (signoff and Python included), 264 ngspice CPU s a sample on average (297 at most)
   * - 14 samples, ``--samples 14 -j 2``, stopped after samples 1 and 2 once a sample's cost was known, so that the 30-sample run could start
     - worst spacing 24.21 and 26.59 ps, 254 and 252 CPU s; the 30-sample run repeated every printed figure of both samples exactly
   * - samples 1 and 2 on commit 76e8d6a (ring core redrawn, 184 joined instances, lock codes held for the 20-cycle lock window) with this bench, ``--samples 2 -j 2``
     - frequency code 44 in both, worst spacing 31.12 and 40.23 ps over the 64 codes, 16.10 and 26.71 ps at code 0; 315 and 317 CPU s a sample, 319 s of wall time
   * - no mismatch, ``--samples 0``
     - frequency code 45, residual +0.193 %, worst spacing 16.06 ps over the 64 codes (at code 29), 3.14 and 13.61 ps at codes 0 and 4, locked; 249 CPU s. The model bench's characterisation at tt in the last clean-clone CI run read the same 16.06 ps
   * - seed 4's header, mismatch in the eight cml2cmos alone
     - worst spacing 20.93 ps, clock deviation common to every code 4.69 ps rms; 249 CPU s
   * - seed 4's header, mismatch in the cml2cmos input pairs (xp1p, xp1n) alone
     - worst spacing 21.09 ps, 1.53 ps rms; 252 CPU s
   * - seed 4's header, mismatch in ring_core, ring_dac, bias and replica alone
     - worst spacing 16.79 ps, 0.99 ps rms; 254 CPU s
   * - sample 4 itself, every block
     - worst spacing 39.68 ps, 8.73 ps rms
   * - model with the logic (``python3 -m surotor.lanemodel``) on tests/cases/model_tt.params with ring_spacing_mismatch_ps at 0, 15.6 and 17.41
     - horizontal eye 0.415, 0.353 and 0.347 UI; jitter tolerance 0.9 UIpp at 1 MHz in all three, and 0.35, 0.25 and 0.25 UIpp at 10 MHz
