CI cost above its budget
========================

The plan's CI cost table (architecture, CI cost) budgets the whole ``.ci/run`` at 180 CPU minutes and 30 minutes of wall time on 8 cores, on a machine where commit 3e630d9's clean-clone run took 299 CPU minutes and 60 minutes. CPU figures differ by about two between machines and with a machine's load, so the aim is put as a ratio: at most 0.6 of 3e630d9's CPU, measured side by side on one machine.

The clean-clone ``.ci/run`` of commit d8c224d (empty HOME, 8 cores, no other work on the machine) was green, with ``signoff/lane.toml`` SIGNOFF OPEN (only ring_pull failing, which is pending) and ``signoff/ring_core.toml`` SIGNOFF PASS. It printed ``ci wall time: 1491 s`` (24.9 minutes) and ``ci cpu time: 149.1 min``. The run of commit 4e265d8 before it, with other work on the machine for its first 20 minutes, printed 1844 s and 154.8 minutes.

Where the CPU goes
------------------

The figures are the benches' own, printed in the run of d8c224d. The rest of the total is the tests, the lint and synthesis checks, the logic bench and the CDR fault, the slicer bench's 30 mismatch samples and the slicer fault's 30, the drawing, DRC, LVS and extraction of the ring core, and the set-up.

.. list-table::
   :header-rows: 1

   * - Item
     - Printed figures
     - CPU minutes
   * - block characterisation, 7 runs (model and lane at three corners, the CTLE fault's model at tt)
     - characterisation_and_build_cpu_s 433.0 to 502.4
     - 54.4
   * - model with the logic, 7 runs
     - model_run_cpu_s 13.6 to 15.1
     - 1.6
   * - lane transients, 3 x 608 simulated bits
     - cpu_s_per_bit 1.212, 1.160, 1.308
     - 37.3
   * - ring_free (6 runs), ring_lock (3), ring_pick (3)
     - cpu_s 863, 232, 165 in all
     - 21.0
   * - trim_order
     - cpu_s 124.7
     - 2.1
   * - flow, slow and fast
     - cpu_minutes 12.68
     - 12.7
   * - everything else
     -
     - 20.0
   * - whole ``.ci/run``
     - ``ci cpu time``
     - 149.1

Side by side
------------

The lane bench at tt was run with ``signoff sim signoff/lane.toml lane --corner tt_1v20_27c`` on commit 3e630d9 and on commit d8c224d at the same time, each in a worktree of its own after ``make deps extract``, with nothing else on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - 3e630d9
     - d8c224d
     - ratio
   * - characterisation_and_build_cpu_s
     - 641.0
     - 382.4
     - 0.60
   * - cpu_s_per_bit
     - 1.339
     - 1.116
     - 0.83
   * - bits_simulated
     - 656
     - 608
     -
   * - lane transient, CPU s
     - 878
     - 679
     - 0.77
   * - bit_errors, edge_bit_errors
     - 0, 0
     - 0, 0
     -
   * - veye_mv
     - 263.60
     - 263.42
     -

An earlier pair of the same benches at tt, run on commits 3e630d9 and 54dc144 with the machine shared, printed 774.4 and 548.8 CPU s of characterisation and 1.611 and 1.289 CPU s a simulated bit. The ring benches, run side by side on 3e630d9 and on the tree of d367a0d, took 1909 and 1342 CPU s (0.70, design note on the clock-path benches' CPU).

3e630d9's own CI run spent about 158 CPU minutes on characterisation, 72 on the lane transients, 47 on the ring benches, 3 on the model runs and about 20 on the rest, with no flow. Scaled by the side-by-side ratios above, the same work now costs 94.8, 55.4, 32.9 and 3 of those minutes. The flow (12.7 CPU minutes here) and the rest (20.0 here) have no side-by-side figure, and at the factors measured between this machine and 3e630d9's CI run for the same lane bench (0.56 to 0.75) they come to 43 to 58 minutes there. The run of d8c224d therefore costs about 230 to 245 of 3e630d9's 299 CPU minutes, 0.77 to 0.82 of it.

Cause
-----

Two parts hold most of the CPU, and neither shrinks without a change in what is measured.

The phase table is about half of every characterisation: 64 rotator codes held long enough for two clean readings each on the transistor clock path, which costs about 0.5 CPU s a simulated nanosecond whatever the step limit. Shorter dwells read by a fit of the whole staircase missed the table's 2 ps bound, and a three-cycle dwell without the lead-in saved about 5 %.

The lane transient runs at about 52 time points a nanosecond (the 20 ps step limit that the ring's phase needs) and 4.7 to 4.9 Newton iterations a point while the ring runs, with every PSP device evaluated at every iteration. Neither the sources, nor the tolerances, nor the settling moved those figures by more than a few percent.

Fix
---

Three attempts are recorded for the characterisation (design note on the block characterisation's CPU time: the one-run phase table and the pick on the predicted table; the front end on KLU, the shorter divider run and the runtime built once; the models built once, with the staircase fits measured and not taken) and for the lane transient (design note on the lane's time points: the B sources; the kicked reference with shorter settling and tail; the iterations and the settling measured, nothing taken). The ring benches have two (design note on the clock-path benches' CPU). Besides, the tests and the lint run beside the sign-off, and the flow was brought to 12.7 CPU minutes.

CI now ends in 25 minutes on 8 cores, inside its 30, and at about 0.8 of 3e630d9's CPU, above the 0.6 aimed at. The ratio stays in ``signoff/pending`` (key ci_cpu). The next cut needs a phase table defined on fewer readings and agreed with the model, or fewer devices in the lane deck, which the plan keeps (the slicers' trim decode stays in the slicer). On a 2-core machine of the same speed the 149 CPU minutes would take about 75 minutes of wall time, inside the two hours.

The clock path finished
-----------------------

The clean-clone ``.ci/run`` of commit 5e31195 (empty HOME, 8 cores, nothing else on the machine) was green, ``signoff/lane.toml`` SIGNOFF OPEN with only the pending rows ring_pull and ring_mismatch_spacing failing, ``signoff/ring_core.toml`` SIGNOFF PASS. It printed ``ci wall time: 2246 s`` (37.4 minutes) and ``ci cpu time: 218.2 min``, against 1491 s and 149.1 minutes for d8c224d. These two runs were made on one machine an issue apart, not side by side.

.. list-table:: Added CPU in the run of 5e31195, the benches' own figures
   :header-rows: 1

   * - Item
     - CPU
     - Cause
   * - tracking_ring (3 corners), band_drift (ss), ring_mismatch (2 samples)
     - 265 s, 749 s and 696 s, 28.5 minutes
     - new benches; the plan budgets 30 CPU minutes on its reference machine, about 15 on this one
   * - ring_free (6 runs) and ring_lock (3)
     - 1750 s, against about 1230 s
     - the lock window of 20 reference cycles after 26 of settling (1.9 times ring_lock's CPU side by side) and the picked code's neighbours counted at three reference phases (1.3 times ring_free's)
   * - ring_pick (3 corners)
     - 420 s, about twice its earlier cost side by side
     - counts at three reference phases
   * - characterisation (7 runs)
     - 561 to 594 s a run, against 406 to 502 s
     - the drift and tracking-offset counts of the model's tracking ring (about 60 s), the longer lock holds of the phase table (1.17 times ring_char's side by side), the balanced drawing's dummies (1.09 times a count deck side by side), and the machine's load
   * - logic bench
     - 2.25 times its earlier CPU side by side
     - the temperature ramp and the two other tracker cases
   * - flow
     - 18.3 minutes, against 12.7
     - the tracker and the CDR's shift add about 2600 cells

The lane transient itself costs what it did (1.21 to 1.41 CPU s a bit), because the tracking ring's current comes from a short run of 17 to 18 CPU s and the ring stays out of the transient (design note "Tracking ring's cost in the lane transient"). The whole run is now above its 30 minutes of wall time as well as above its CPU ratio, and both stay in ``signoff/pending`` (key ci_cpu). A 2-core machine was not tried; 218 CPU minutes would need about 110 minutes there.
