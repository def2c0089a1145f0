Clock-path benches over their CPU budget
=========================================

A sign-off runs the clock path in seven characterisations (model and lane at three corners and the CTLE fault at tt) and in the ring benches: ring_free at three corners, each at -40 and 125 C, ring_lock and ring_pick at three corners. On the machine of the runs below, at commit 128ddb0, ring_free cost about 32 CPU minutes in all, ring_lock about 9 and ring_pick about 6, and the characterisation's phase table 440 to 570 CPU seconds a run.

Cause
-----

Every bench figure below comes from ``signoff sim`` on schematic blocks with the ring core extracted from its layout (``make extract``), run on three pinned cores with at most three ngspice runs at a time. The single decks (table runs, cuts run old beside new) were built by ``surotor.ringchar`` of either tree in scratch scripts, on the header and cell netlist of the model bench runs in the note on the block characterisation's CPU time. Each ngspice run was timed by a wrapper that recorded its user and system CPU.

ring_free's pick counted each of its six or seven trial codes in a transient of its own from the operating point, about 20 CPU seconds each, although its own survey of 13 codes, with the reference held still, already fixes the code-to-frequency curve. Each corner of the reference's PWL source is a breakpoint, at which ngspice ends a step and restarts at first order, so the reference set four corners every 2 ns in every clock-path deck. The ring benches ran on the sparse solver.

Fix
---

.. list-table::
   :header-rows: 1

   * - Part
     - Method now
   * - ring_free pick
     - the survey's quadratic fit (``fit_periods``) picks a first code, which is counted from the operating point beside the pull's run with the reference still. Every other trial count is predicted from the fit, scaled by the ratio of that count to the fit, and ``surotor.freqpick.pick`` makes every decision on the counts. A code is counted only where a decision can turn on it (``predicted_pick``), and the picked code always, so the residual row reads a simulated count
   * - reference
     - a B source, ``v = pwl(time, ...)``, with the corners, levels and 50 ohm source resistors of the PWL source (``channel/sources.py``), in every clock-path deck, the characterisation's dividers included
   * - control bits
     - a bit that changes in a run is a B source with the same corners, and a bit that holds is a DC source as before
   * - ring benches
     - KLU with the sparse fall-back, as in the characterisation

The prediction's margin is 0.5 % of 512 counts (2.56 counts). In the six ring_free runs of commit 128ddb0, the counts predicted in this way came within 0.24 % of the simulated ones at every trial code within 3 % of the reference, and within 0.77 % at codes 4.8 % or more from it, so no decision outside the margin can turn. A count predicted within the margin of a trial's 512, or a last comparison whose two distances can swap within it, is simulated. The margin holds only while the survey is as smooth as in those runs, so a survey whose worst leave-one-out error (``prediction_errors``) exceeds 0.35 % has every trial code counted (those runs read 0.19 to 0.29 %). ring_free prints the survey's fit error, the number of pick counts simulated, and each predicted code as ``fNN_predicted_mhz``.

With the reference a B source, the PWL control bits stopped table runs on a too-small step at code steps (``ringchar-b-source-step-stop.rst``), so every bit that changes is a B source as well. No run of the comparison below fell back to the sparse solver. ring_pick keeps its pick: it has no survey, and a survey of five codes would cost about as much as the counts it saves.

Two-cycle dwell
---------------

A table run with the B sources that held each code two cycles (344 ns against 472) was run at tt and dropped. In the three-cycle run at tt of the note on the block characterisation's CPU time, each clock's crossings up to 0.5 ns after a code step still follow the previous code's approach (within 0.6 ps rms), the crossings from 0.75 to 1 ns are in between (3.6 ps rms off this code's fit), and from 1 ns on they follow the first-order approach within 1.2 ps rms. Two crossings of every clock need a window of 4 ns, and two cycles leave clean readings only from 1 ns after the step to about 0.5 ns after the next one. Against the four-cycle table of commit 3e630d9, and leaving out codes 5, 32 and 33 as the characterisation's note does:

.. list-table::
   :header-rows: 1

   * - Readings of each code, two-cycle run at tt
     - Worst (ps)
     - rms (ps)
     - INL (LSB), four-cycle 0.912
     - Spacing (ps), four-cycle 16.33
   * - two crossings of every clock from 0.75 ns after the step
     - 8.98
     - 1.74
     - 0.931
     - 15.61
   * - two crossings of every clock from 1 ns after the step
     - 11.18
     - 2.11
     - 1.172
     - 20.37
   * - crossings from 1.1 to 4.6 ns, a clock with one reading there fitted with the step gain of the other clocks of its code
     - 3.89
     - 1.26
     - 0.972
     - 17.37
   * - three-cycle run with B sources (kept)
     - 1.33
     - 0.66
     - 0.936
     - 16.06

The gain from a code's other clocks does not hold for every clock, since the step's amplitude against its distance differs between the clocks of one code. The table keeps three cycles.

Comparison
----------

Old is the worktree of commit 128ddb0, new the working tree with these changes, each run with ``signoff sim signoff/lane.toml BENCH --corner CORNER`` (ring_pick from ``signoff/ring_core.toml``), ring_free with ``--at temp=-40`` and ``--at temp=125``. Both trees simulate the same netlists. ngspice CPU is the sum over a bench's ngspice runs.

.. list-table::
   :header-rows: 1

   * - ring_free figure
     - tt -40 C
     - ss -40 C
     - ff -40 C
     - tt 125 C
     - ss 125 C
     - ff 125 C
   * - frequency code, old / new
     - 39 / 39
     - 50 / 50
     - 25 / 25
     - 54 / 54
     - 63 / 63
     - 42 / 42
   * - pick_residual_pct, old / new
     - 0.183 / 0.187
     - 0.323 / 0.324
     - 0.190 / 0.187
     - 0.126 / 0.122
     - 0.516 / 0.512
     - 0.260 / 0.262
   * - largest_step_pct, old / new
     - 1.166 / 1.170
     - 1.243 / 1.245
     - 1.082 / 1.080
     - 1.137 / 1.139
     - 1.216 / 1.217
     - 1.052 / 1.051
   * - stepNN_pct, worst difference
     - 0.004
     - 0.006
     - 0.002
     - 0.003
     - 0.003
     - 0.003
   * - span_ratio, old / new
     - 1.6999 / 1.6999
     - 1.7611 / 1.7610
     - 1.6337 / 1.6337
     - 1.6679 / 1.6679
     - 1.7278 / 1.7278
     - 1.6037 / 1.6037
   * - reversed_steps, old / new
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - simulated fNN_mhz and fNN_still_mhz, worst difference (%)
     - 0.0034
     - 0.0040
     - 0.0030
     - 0.0038
     - 0.0036
     - 0.0036
   * - pull_signed_pct, old / new
     - 0.0023 / -0.0012
     - -0.0108 / -0.0127
     - 0.0083 / 0.0055
     - 0.0719 / 0.0680
     - -0.0229 / -0.0265
     - 0.1623 / 0.1597
   * - pull_phase_pct, old / new
     - 0.0858 / 0.0871
     - 0.0913 / 0.0912
     - 0.0798 / 0.0797
     - 0.0814 / 0.0812
     - 0.0773 / 0.0777
     - 0.0866 / 0.0865
   * - pick counts simulated, old / new
     - 6 / 1
     - 6 / 2
     - 6 / 1
     - 6 / 1
     - 6 / 1
     - 6 / 2
   * - predicted counts against the old simulated ones, worst (%)
     - 0.180
     - 0.234
     - 0.092
     - 0.772
     - 0.508
     - 0.683
   * - survey_fit_error_pct
     - 0.206
     - 0.193
     - 0.222
     - 0.268
     - 0.224
     - 0.294
   * - ngspice CPU s, old / new
     - 342 / 212
     - 308 / 222
     - 376 / 211
     - 336 / 185
     - 307 / 163
     - 307 / 188

Every pick made the same decisions and ended on the same code, with the residual within 0.004 and every step within 0.006 of a percent. The simulated frequencies moved by at most 0.004 %, which is what the B sources and KLU leave in a count of 16 ns, and the pull, a difference of two such counts, by at most 0.004 of a percent (its sign at tt and -40 C, where it is near zero). The pull row at ff and 125 C misses its 0.1 % in both trees, as the note on the injectors' loading describes. Each predicted count that the old bench had simulated lies within 0.77 % of it.

.. list-table::
   :header-rows: 1

   * - ring_lock figure
     - tt
     - ss
     - ff
   * - frequency code, old / new
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - pick_residual_signed_pct, old / new
     - 0.197 / 0.193
     - 0.516 / 0.512
     - 0.190 / 0.187
   * - phase_ckK_codeN_ps, worst difference (ps)
     - 0.36
     - 0.42
     - 1.05
   * - spacing_error_ps, old / new
     - 13.70 / 14.10
     - 14.89 / 15.00
     - 14.10 / 14.61
   * - spacing_codeN_ps, worst difference (ps)
     - 0.40
     - 0.16
     - 0.51
   * - period_codeN_ps, worst difference (ps)
     - 0.09
     - 0.08
     - 0.08
   * - drift_codeN_ps, worst difference (ps)
     - 0.16
     - 0.12
     - 0.23
   * - locked, old / new
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - step_shift_ps, old / new
     - -30.14 / -29.93
     - -43.87 / -43.88
     - -22.01 / -21.78
   * - step_settle_ns, old / new
     - 5.90 / 5.90
     - 9.90 / 9.90
     - 5.90 / 5.90
   * - ring_swing_mv, ring_middle_mv, old / new
     - 329.5, 978.1 / 329.5, 978.1
     - 357.1, 902.6 / 357.2, 902.5
     - 305.6, 1051.4 / 305.6, 1051.3
   * - inj_swing_mv, inj_middle_mv, old / new
     - 476.9, 968.2 / 476.6, 968.1
     - 501.6, 891.8 / 500.2, 892.1
     - 449.2, 1042.6 / 450.6, 1042.0
   * - ngspice CPU s, old / new
     - 156 / 145
     - 174 / 135
     - 194 / 149

The new ring_lock runs in this table and the ring_pick runs in the next counted their picks' codes on the sparse solver. Run again with those counts on KLU as well, as the working tree has them, ring_pick at tt and ss and ring_lock at tt printed every figure exactly as in the tables, in 76, 73 and 132 CPU s, and no count fell back to the sparse solver.

The lock runs keep their codes, lock and settling. Their phases moved by at most 0.42 ps at tt and ss and by up to 1.05 ps at ff (ck1 at rotator code 0), and the spacing error by at most 0.51 ps, at ff at code 4. The lock decks at ff, run again with the solvers swapped, gave exactly the old phases with the PWL sources on KLU and exactly the new ones with the B sources on the sparse solver, so the B sources' time points move them and KLU does not. The clocks there still drift by 0.4 to 1.1 ps over the last three readings in both trees. The same decks with a 5 ps step limit read the phases 3.3 ps (PWL, 2.6 to 3.8) and 3.6 ps (B, 3.3 to 3.9) earlier on average than the 20 ps decks, and the spacing at code 4 as 14.51 ps, against 14.10 with the PWL sources and 14.61 with the B sources.

.. list-table::
   :header-rows: 1

   * - ring_pick figure
     - tt
     - ss
     - ff
   * - frequency code, old / new
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - pick_residual_signed_pct, old / new
     - 0.197 / 0.193
     - 0.516 / 0.512
     - 0.190 / 0.187
   * - fNN_mhz, worst difference (%)
     - 0.0050
     - 0.0040
     - 0.0034
   * - ngspice CPU s, old / new
     - 103 / 83
     - 97 / 91
     - 107 / 100

The characterisation's clock path was run with ``signoff sim signoff/lane.toml ring_char`` at each corner in the new tree. Before is the same method with PWL sources, the parameter files of the model bench runs in the note on the block characterisation's CPU time, and the four-cycle table is that note's table of commit 3e630d9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - frequency code, before / after
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - ring_free_mhz, worst difference (%)
     - 0.0054
     - 0.0046
     - 0.0034
   * - ring_phase_ps against the PWL run, worst (ps)
     - 1.40 (code 1)
     - 0.80 (code 55)
     - 1.53 (code 57)
   * - ring_phase_ps against the four-cycle table, worst but codes 5, 32, 33 (ps)
     - 1.33
     - 1.32
     - 1.48
   * - the same at codes 5, 32, 33 (ps)
     - 1.42, 3.83, 1.36
     - 1.38, 5.64, 1.96
     - 1.78, 2.75, 1.25
   * - table INL (LSB), four-cycle / before / after
     - 0.912 / 0.925 / 0.936
     - 0.796 / 0.783 / 0.774
     - 0.979 / 0.984 / 0.988
   * - table spacing error (ps), four-cycle / before / after
     - 16.33 / 16.29 / 16.06
     - 15.42 / 15.88 / 15.43
     - 15.29 / 15.01 / 15.08
   * - ring_settle_ps, before / after
     - 2853 / 2887
     - 2984 / 2972
     - 2776 / 2881
   * - ring_shift_ps_per_pct, before / after
     - 39.95 / 39.78
     - 41.23 / 41.19
     - 39.46 / 39.20
   * - locked at n = 0 and 4, after
     - 1
     - 1
     - 1
   * - table run, CPU s after
     - 368
     - 386
     - 392

At every corner the table stays within 1.53 ps of the run with PWL sources, and within 1.48 ps of the four-cycle table but at codes 5, 32 and 33, where the PWL run was already as far off (3.9 and 5.5 ps at code 32 at tt and ss). INL stays within 0.03 LSB and the worst spacing within 0.27 ps of the four-cycle table. ring_settle_ps moved by 3.8 % at ff, inside the 10 % that the characterisation's note allows it.

CPU
---

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Old (CPU s)
     - New (CPU s)
   * - ring_free
     - 6
     - 1976
     - 1181
   * - ring_lock
     - 3
     - 524
     - 429
   * - ring_pick
     - 3
     - 307
     - 274
   * - all ring benches
     - 12
     - 2807
     - 1884

The runs of both trees shared three pinned cores, three ngspice runs at a time, while other work ran on the machine's other cores, and one deck's CPU moved by up to a third from run to run (the same count deck took 12 to 23 s). The ngspice counts (``rusage all``) of single decks, run old beside new, do not depend on the load:

.. list-table::
   :header-rows: 1

   * - Deck
     - Solver, old / new
     - Time points, old / new
     - Newton iterations, old / new
     - CPU s, old / new
   * - phase table, first 104.5 ns at tt
     - KLU / KLU
     - 5936 / 5233
     - 22966 / 20804
     - 112.3 / 104.2
   * - count, 16 ns at ff and -40 C, code 25
     - sparse / KLU
     - 924 / 835
     - 3614 / 3355
     - 16.8 / 12.6
   * - ring_free's first survey run, 93 ns at ff and -40 C, reference still
     - sparse / KLU
     - 4903 / 4888
     - 19963 / 19931
     - 74.2 / 76.1
   * - dividers, 30 ns at tt
     - KLU / KLU
     -
     -
     - 57.6 / 57.3

The B sources take about a tenth of the time points and Newton iterations out of a deck with the reference running and no more devices than the clock path. The survey, with the reference still, gains nothing from KLU, and the dividers' deck, whose retiming and demultiplexers outweigh the reference's corners, gains nothing that shows, with its delays within 0.29 ps of the old. The ring benches' 923 s less are 15.4 CPU minutes a sign-off, 13.3 of them ring_free's, whose pick now simulates one or two counts where it simulated six. In the characterisation the table and the three counts take about 35 to 50 s less a run, about 5 minutes over the seven characterisations of a sign-off, so the clock path saves about 20 CPU minutes in all.

Bracketed picks
---------------

ring_lock and ring_pick pick with ``bracketed_pick``. Every count is still a run of its own from the operating point, as ``Counter`` simulates it, but a trial of the binary search is counted only where a decision can turn on it. A trial that no simulated count brackets on both sides has the nearest anchor code on either side counted first, the anchors being 0, 16, 32, 48 and 63, so the first trial (32) and the second (16 or 48) are always simulated and no interpolation spans more than 16 codes. Every other trial takes the count interpolated between the nearest simulated codes on either side, linear in period against the code (``interpolated``), since each code switches one more bank unit. The picked code is then counted, and so is every trial whose interpolated count could turn its decision within ``PICK_MARGIN`` (0.5 % of 512, as in ring_free), and both codes of the last comparison where their distances from 512 can swap within it (``turning_codes``). The pick is made again on the new counts until no decision rests on an interpolated count. Where the simulated counts do not rise with the code, every trial is counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Meaning
   * - ``fNN_mhz``
     - ring_pick
     - a simulated count at code NN, anchors included
   * - ``fNN_predicted_mhz``
     - ring_pick
     - a trial's count interpolated from the simulated ones
   * - ``pick_counts_simulated``
     - ring_pick, ring_lock
     - the number of the pick's trials that were simulated

The margin holds while a 16-code interpolation stays well inside 0.5 %. In the runs of the comparison below, the six counts that ring_pick interpolated came within 0.15 % of the counts that commit 07a2582 simulated at the same codes (code 56 at ss_1v14_125c, 0.145 % low), and ring_lock takes the same counts. The survey frequencies of ring_free in the same runs, read with the reference still, lie within 0.28 % of a line in period between codes 48 and 63 (code 59 at ff_1v26_m40c and -40 C) and within 0.18 % between codes 32 and 48 (code 47), at all six corners.

Where the CPU goes
~~~~~~~~~~~~~~~~~~

Each ngspice run of the three benches at 07a2582 was timed by a wrapper on PATH that recorded its user and system CPU, and single decks of those runs were run again as scratch decks with ``rusage all``. Every deck runs at its largest step of 20 ps almost throughout, 4658 time points in the 93 ns of ring_free's first survey run at ss_1v14_125c and 125 C and 808 in a 16 ns count, with about 3.9 Newton iterations a time point, so a deck's CPU follows its simulated time, 0.5 to 0.7 CPU s a ns. The operating point of a count takes about 1.6 s and the first 8 ns from it about 3.2 s more. A count took 8.5 to 11.7 CPU s, and the picks of ring_lock and ring_pick counted six codes each.

ring_free's two survey runs took 87 of its 130 CPU s at ss_1v14_125c and 125 C. Their 13 reading windows of 7 ns and 11 settles of 6 ns are 157 of their 173 ns, and their two start-ups 16 ns. Joining the two runs would save an operating point and 2 ns, about 3 s, and would move the readings of codes 48 and 47 out of the start-up. The first two codes of each survey run are read while the ring still drifts from its start, its period shortening by 100 to 550 ppm across a window over the first 28 ns, so a reading moved in time there moves by more than 0.005 %. The rest of ring_free is four counts of 16 ns (the pull at the picked code, with the reference running and held still, and the two further reference phases), each from its own operating point because its figure is defined so.

Comparison with bracketed picks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Base is a worktree of commit 3e630d9, old one of commit 07a2582 and new the working tree with bracketed picks and ``turning_codes``. Each bench at each corner ran in all three trees at the same time with ``signoff sim`` (ring_free with ``--at temp=-40`` and ``--at temp=125``, ring_pick from ``signoff/ring_core.toml``), on schematic blocks with the ring core extracted from its layout (``make extract``). The three trees shared two pinned cores, up to six ngspice runs at a time, while other work loaded the machine, and every ngspice run was timed by the wrapper on PATH. Every figure that old and new both print is the same to its last digit, at every corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures the same in old and new
     - Figures that changed
   * - ring_free, 6 runs
     - every figure but the two on the right, among them freq_code, pick_residual_pct, every stepNN_pct, largest_step_pct, span_ratio, pull_signed_pct, pull_phase_pct and every fNN_still_mhz
     - code 24 at ff_1v26_m40c and -40 C and code 62 at ss_1v14_125c and 125 C are simulated (497.607 and 497.272 MHz) where old printed predictions (497.284 and 496.996 MHz), as the note on ring_free's last comparison describes
   * - ring_lock, 3 runs
     - every figure, freq_code, pick_residual_signed_pct, every phase, spacing, period and drift, locked, step_shift_ps, step_settle_ns and the levels among them
     - pick_counts_simulated is new (4 at every corner)
   * - ring_pick, 3 runs
     - freq_code, pick_residual_signed_pct, pick_residual_pct and every simulated count
     - two trials a corner are interpolated (fNN_predicted_mhz) where old simulated them, and pick_counts_simulated is new (4 at every corner)

.. list-table::
   :header-rows: 1

   * - Run
     - Base (CPU s)
     - Old (CPU s)
     - New (CPU s)
     - ngspice runs, base / old / new
   * - ring_free tt -40 C
     - 219
     - 148
     - 149
     - 11 / 6 / 6
   * - ring_free ss -40 C
     - 231
     - 165
     - 164
     - 11 / 7 / 7
   * - ring_free ff -40 C
     - 261
     - 170
     - 181
     - 11 / 6 / 7
   * - ring_free tt 125 C
     - 213
     - 146
     - 150
     - 11 / 6 / 6
   * - ring_free ss 125 C
     - 213
     - 145
     - 159
     - 11 / 6 / 7
   * - ring_free ff 125 C
     - 215
     - 156
     - 159
     - 11 / 7 / 7
   * - ring_lock tt
     - 112
     - 98
     - 79
     - 8 / 8 / 6
   * - ring_lock ss
     - 114
     - 100
     - 83
     - 8 / 8 / 6
   * - ring_lock ff
     - 122
     - 106
     - 84
     - 8 / 8 / 6
   * - ring_pick tt
     - 68
     - 61
     - 45
     - 6 / 6 / 4
   * - ring_pick ss
     - 65
     - 58
     - 38
     - 6 / 6 / 4
   * - ring_pick ff
     - 77
     - 72
     - 49
     - 6 / 6 / 4

.. list-table::
   :header-rows: 1

   * - Bench
     - Base (CPU s)
     - Old (CPU s)
     - New (CPU s)
     - New / base
     - New / old
   * - ring_free
     - 1352
     - 931
     - 963
     - 0.712
     - 1.034
   * - ring_lock
     - 348
     - 304
     - 247
     - 0.709
     - 0.812
   * - ring_pick
     - 209
     - 190
     - 133
     - 0.633
     - 0.698
   * - all three
     - 1909
     - 1425
     - 1342
     - 0.703
     - 0.942

The picks of ring_lock and ring_pick simulate four counts where they simulated six, about 19 CPU s less a run. ring_free simulates one count more at two of its six runs, about 10 s each, since its last comparison is now checked on the right pair. Old came to 0.746 of base here, where the CPU table above gives 0.67 (1884 against 2807 CPU s) for the benches against commit 128ddb0.

Other attempts
~~~~~~~~~~~~~~

Each was measured side by side with its own reference deck or bench and dropped.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - largest step 40 ps in place of 20 ps
     - ring_free's first survey deck at ss_1v14_125c and 125 C from the old bench, run as a scratch deck beside the same deck at 20 ps
     - 28.5 CPU s against 44.9, 2408 time points against 4658, but every frequency 0.09 to 0.11 % lower and the steps up to 0.007 of a percent apart
   * - ``reltol`` 2e-3 and 5e-3
     - the same deck, the two run side by side with each other
     - every frequency the same to 1 ppm, in 42.9 and 41.6 CPU s, against 44.9 for the unchanged deck beside the 40 ps one
   * - ``vntol`` 1e-5 and ``abstol`` 1e-10
     - the count at code 63 from the same run, with ``rusage all``, the vntol deck beside the unchanged one and the abstol deck after them
     - 3085 and 3175 Newton iterations against 3183 at the same 808 time points, 8.0 and 8.8 CPU s against 8.8
   * - survey steps of the fine bits after a run's first step settled 4 ns, the first step and steps of the band bits 6 ns as before
     - ring_free at tt_1v20_27c and -40 C and at ss_1v14_125c and 125 C, against old runs of those corners
     - 14 of the survey's 173 ns less, but f31_still_mhz at ss and 125 C, read 2 ns earlier after the shorter settle of code 32 with its own settle unchanged, moved by 0.006 % and step31_pct by 0.007, and step60_pct at tt and -40 C by 0.005

Open
----

The sign-off saves about 20 CPU minutes on the clock path, short of the 25 aimed at. The table stays at three cycles, and its run is still about 440 CPU s of each characterisation. The picks of ring_lock and ring_pick simulate four counts each, the two anchors, the picked code and the other code of the last comparison.

The lock runs' phases at ff moved by up to 1.05 ps and the spacing by 0.51 ps with the change of sources, more than the 0.5 ps aimed at, while the clocks still drift by about 1 ps over the readings that the lock check takes. The dividers' deck was compared at tt only, and ring_mismatch, which builds its decks with the same routines, was not run.

The three ring benches come to 0.703 of commit 3e630d9's ngspice CPU side by side (1342 against 1909 CPU s), short of the 0.45 aimed at (859 s in those runs). ring_free is 963 s of the 1342, and about two thirds of each run is its survey, whose 13 windows of 7 ns and 11 settles of 6 ns run at the fixed 20 ps step. Meeting 0.45 would take about 80 CPU s out of every ring_free run, nearly the whole survey, and no reading of the survey can be shortened or moved without moving the still frequencies and steps by more than 0.005 % (the attempt above). A survey with fewer or shorter readings, with row tolerances to match its noise, is the lever left, and it is not built. The coming counts of the picked code's two neighbours at three reference phases (about six more 16 ns runs a ring_free run) and the lock check over about 20 reference cycles will add to these benches.
