Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation. Each finding
below names a case that fails under the plan as first written, the fix taken into the plan, and the test
or run that covers it in this project. Status says whether that test or run exists yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - Codes 56 to 63 took the second injected node as stage 0 of negative polarity (o0n), so the
       lock phase ran 16 LSB off and jumped about 30 LSB at the wrap.
     - Nodes are indexed 0 to 7 and the second node is (s + 1) mod 8, its stage and polarity taken
       from the wrapped index.
     - tests/test_rotator.py sweeps the code 0 to 63 to 0 both ways; the lane bench decodes its code
       through the same mapping.
     - covered
   * - DR2
     - serious
     - With the share of node s in the numerator of the lock-phase equation, the phase ran backwards
       within every code pair and the budget predicted about 14 LSB INL for any N1.
     - The numerator is the share of the node that the code moves towards, as in equation (10) of
       the rotator paper.
     - tests/test_budget.py: boundaries, monotonic across codes 7 to 8 and 63 to 0, linear as Kmax
       goes to 0.
     - covered
   * - DR3
     - serious
     - A CMOS switch across CTLE2's output during calibration leaves about +-70 mV of data at the
       slow corner, beyond the trim range, and a switch large enough to stop it lowers CTLE2's pole.
     - ``cal`` steers CTLE1's tail currents into a matched dummy pair on CTLE1's loads.
     - Bench ``calsteer`` prints the data amplitude left at the slicer inputs with ``cal`` asserted
       while PRBS7 arrives: 0.71, 0.97 and 0.45 mVpp at the typical, slow and fast corners
       (schematic, run with ``signoff sim``, not part of CI).
     - covered
   * - DR4
     - serious
     - A DC-coupled channel lets the transmitter's common mode override CTLE1's input bias.
     - The channel model ends with the board's AC-coupling capacitors.
     - Bench ``frontend_cm`` prints CTLE1's input common mode for transmitter common modes of 0 and
       1.2 V: no difference at any of the three corners, since the coupling capacitors block DC
       (schematic, run with ``signoff sim``, not part of CI).
     - covered
   * - DR5
     - serious
     - A CDR loop latency of about four updates dithers 7 LSB and leaves 0.05 UI of horizontal eye.
     - Phase detector, vote, filter and decoder form one registered stage; dither is budgeted as
       (2L - 1) LSB with L = 2.
     - The model bench prints ``loop_latency_updates``, ``limit_cycle_updates`` and
       ``dither_lsb_pp`` with the real logic: 4.7 updates and 3 LSB peak to peak at tt in the clean-clone CI run (model). The
       CDR filter takes a 9/32 LSB step every clk125 cycle; rows horizontal_eye and jitter_tolerance.
     - covered (model)
   * - DR6
     - minor
     - Phase spacing ignored equation (16) and the band residual.
     - Spacing budgeted at +-18 ps; the model takes the phases measured on the transistor ring.
     - The model bench prints ``spacing_error_ps`` from the phase table measured on the extracted
       ring at every corner and the bathtub takes the measured phases: 16.33, 15.42 and 15.29 ps at
       tt, ss and ff with N1 = 14 in the clean-clone CI run at 643ce5e; it was 19.35 ps at tt with
       N1 = 2.
     - covered
   * - DR7
     - minor
     - INL rises with band residual, which the budget ignored.
     - The budget includes the residual when it picks N1.
     - ``python3 model/budget.py`` prints INL against residual; the model bench prints ``inl_lsb``
       and, on the extracted ring, ``inl_extracted_lsb`` at every corner; row rotator_inl: 0.80 and
       0.98 LSB at ss and ff in the clean-clone CI run at 643ce5e.
     - covered
   * - DR8
     - minor
     - One LSB per 8 ns tracks at most 0.24 UIpp at 10 MHz.
     - The filter takes a 2 LSB step on a unanimous vote.
     - Stretch row jitter_tolerance_10mhz. The fractional step of the CDR filter reaches 0.3 UIpp at
       tt (model), because the dither is small rather than because it slews faster; a 2 LSB step on a
       run of agreeing votes was tried and held the loop in a limit cycle.
     - covered (model)
   * - DR9
     - minor
     - Crosstalk boosted by the CTLE takes 45 to 83 mV of eye, not 40.
     - Budget 80 mV; the lane bench prints the main cursor at the slicers.
     - Lane bench figure ``main_cursor_mv``; row vertical_eye.
     - covered
   * - DR10
     - minor
     - A corner outside the bands' coverage ends in a CDR time-out with the wrong cause.
     - A lock check counts clk125 again after injection is on.
     - Logic-bench case ``ring_out``: FAIL with cause lock 8.6 us after the lock check begins.
     - covered
   * - DR11
     - minor
     - 100 settling bits plus 508 compared leave out channel delay and pipeline.
     - The lane runs about 650 bits.
     - Row prbs7_bits: the lane bench compares 512 bits after 48 bits of settling in each of
       two segments.
     - covered
   * - DR12
     - minor
     - On the fastest band at the fast corner clk125 runs near 5.7 ns during band pick.
     - Band search from the slowest band; the logic closes at 6.4 ns.
     - The model bench prints ``clk125_max_mhz`` during training (130.3 MHz at tt and 133.8 MHz at ff in the clean-clone CI run, model); rows
       logic_period and setup_slack wait for the flow.
     - model covered; flow pending
   * - DR13
     - minor
     - 240 draws of an 11 mV sigma reach about 41 mV, beyond a +-40 mV trim.
     - Trim of at least +-50 mV in steps of at most 2.5 mV.
     - Bench ``slicer_trim`` prints the trim step and range at each corner (run once, not in CI); row
       slicer_offset runs the one-slicer mismatch bench ``slicer`` over 30 samples in CI.
     - range covered; step pending (``slicer_trim_step``)

Second review
-------------

A second reading of the plan and the specification raised five cases. Each is kept here with the rule
that answers it. Where the part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 20 10

   * - Id
     - Failing case
     - Rule
     - Test or run
     - Status
   * - R1
     - With the far end silent, CTLE1's own offset after calibration can push all four data slicers
       to 0. A self-synchronising PRBS checker predicts 0 from zeros, so 64 error-free words pass and
       training ends in LOCKED with no signal.
     - The count of error-free words clears whenever the last 7 (PRBS7) or 31 (PRBS31) received bits
       are all zero.
     - Logic-bench case ``silent``: FAIL with cause prbs.
     - covered
   * - R2
     - The lane bench compares data words only, so an edge path that is late by a word, reversed or
       inverted passes every row while the CDR could never lock.
     - edge[i] is the sample between data[i] and data[i+1] (datasheet, Ports).
     - The lane bench compares the edge words of its data segments with the sent bits wherever the
       two bits around an edge are equal, at the data words' latency; row edge_words.
     - covered
   * - R3
     - The order of the eight trim fields was undefined, so the logic and the lane could disagree and
       every search would trim the wrong slicer.
     - Field k of trim[47:0] is D0 to D3 for k = 0 to 3 and E0 to E3 for k = 4 to 7 (datasheet,
       Slicer trims).
     - Bench ``trim_order``: with ``cal`` asserted each field is driven to both limits; rows
       trim_field_order and trim_field_isolation.
     - covered
   * - R4
     - The band is fixed at training. A part trained cold that warms to 125 °C drifts by a further
       part of the lock range, and its phase spacing error grows with the offset.
     - The residual that sizes Kmax and the bands includes fixed-band drift over temperature and
       supply.
     - Bench ``band_drift`` (R4 and DR15): trained at one end of the range, followed to the other with the tracker running.
     - covered
   * - R5
     - Mismatch among ring stages, injector DACs and the eight CML-to-CMOS buffers moves the phases
       apart, and the CDR can't correct spacing. The horizontal eye budget leaves 25 ps of margin.
     - Mismatch gets its own line in the horizontal eye budget, from a fixed-seed mismatch run.
     - Bench ``ring_mismatch`` on the drawn ring over the 64 rotator codes, two samples in CI (row ring_mismatch_spacing) and 30 in ``make ring_mismatch``, whose summary ``doc/ring_mismatch.txt`` gives the model its term: 3 sigma of a clock's deviation, 17.41 ps, in horizontal_eye and jitter_tolerance. The spacing line fails under mismatch (R9).
     - mismatch line covered; spacing open (R9)

Third review: the first lane and the change to the clocking
-----------------------------------------------------------

The first lane was read from its netlists with short runs of its ring benches at the corners and
between them, and the change to the clocking that followed was read again by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR14
     - serious
     - Four bands stepped the ring by 14 to 20 % and left up to 10 % of residual inside the
       temperature range, where the weakest code lost lock.
     - A 6-bit binary-weighted frequency code, monotonic, steps of at most 1.25 %, span of at least
       1.6 to 1.
     - Bench ``ring_free`` at every corner and at -40 and 125 C: rows ring_pick_residual,
       ring_code_step, ring_code_monotonic and ring_code_span. On the extracted ring the bank's low
       bits came out weak and the steps at the carries reached 1.326 % at ss and -40 C, mended by
       larger units for bits 0 and 1 (1.243 %, span 1.6037 at ff and 125 C).
     - covered
   * - DR15
     - serious
     - A part trained at one end of the temperature range loses lock or spacing at the other.
     - A tracking ring follows the drift and the logic steps the code in traffic.
     - Bench ``band_drift`` at ss_1v14_125c, transistors with the ring core extracted, quasi-static: trained at -40 C and 1.26 V and at 125 C and 1.14 V, followed to the other end with rtl/freq_track.sv deciding in Icarus from the tracking ring's counts; locked at rotator codes 0 and 4 at every point, spacing at most 15.60 ps, codes 48 to 62 and back in 14 steps each way (rows band_drift_locked, band_drift_spacing, band_drift_residual). Bench ``tracking_ring`` at every corner: the main ring over the tracking ring moves by 0.071 to 0.119 % from -40 to 125 C (row tracking_ring_error, at most 0.31 %). Logic bench case ``track_ramp`` on the model: -40 to 125 C and back in 4 ms, 28 steps, no PRBS error, lock held.
     - covered
   * - DR16
     - serious
     - The lock test passed a ring with 79 ps of spacing error.
     - Locked means equal period, every phase stable and spacing within 18 ps, at n = 0 and n = 4.
     - Bench ``ring_lock``: rows ring_locked and ring_lock_spacing; the lane and model benches print
       the worst spacing over all 64 codes. With N1 = 2 and the preamp cml2cmos the ring read 18.21 ps
       at ff. With N1 = 14 (Kmax = 0.18) and the ring core extracted, ring_lock reads 13.70, 14.89
       and 14.10 ps at tt, ss and ff in the clean-clone CI run at 643ce5e, and 12.5 ps at ss and
       -40 C and 13.95 ps at ff, 125 C and 1.14 V (``signoff sim``).
     - covered
   * - DR17
     - serious
     - Benches picked the band from the supply, and a count at code 0 injected eight units.
     - One pick routine, as freq_pick does it, with every injector off.
     - ``surotor/freqpick.py`` in every bench; row ring_pull holds the pull of the running reference
       below 0.1 %.
     - pick covered; ring_pull pending at 125 C
   * - DR18
     - minor
     - The nets between ring_core and ring_dac, the retiming and divider nets and the logic's clocks
       carried no wire load.
     - Estimated wire loads in the levels above the leaves, and an estimate of the logic's clock tree
       on clk250, clk125 and ref125.
     - The lane netlists (``clockpath.sp``, ``lane.sp``).
     - covered
   * - DR19
     - minor
     - cml2cmos was sized for 0.40 to 0.50 V of input, while the ring gives 0.30 to 0.37 V.
     - Characterise it at the ring's own swing and resize where its delay or duty moves.
     - Bench ``cml2cmos`` at 0.28, 0.33 and 0.38 V at the three corners (run once, not in CI): the
       preamp buffer's duty within 0.9 % of 50 %, and it switches at 0.28 V at ss and -40 C too.
     - covered
   * - DR20
     - serious
     - A count taken with any injection on reads the reference, so the search is blind.
     - Every count runs with inj all 0.
     - Logic bench checks inj at every count in every case; ``surotor/freqpick.py`` counts with every
       injector off.
     - covered
   * - DR21
     - serious
     - A frequency step while locked moves every phase by tens of picoseconds faster than the CDR
       follows.
     - Steps of at most 1.25 %, and the tracker moves the rotator code by the measured shift.
     - ``ring_lock`` and the characterisation print the shift per step. freq_track moves the CDR's phase by TRACK.shift (the shift per step in 1/1024 LSB) on the clk125 edge of the frequency step: logic bench case ``track_step`` (at least 4 steps, each with the phase moved on that edge by exactly its own update plus TRACK.shift) and ``track_ramp`` (-40 to 125 C and back in 4 ms of model time, 28 steps, no PRBS error, model with the logic at tt).
     - covered
   * - DR22
     - serious
     - A tracker window of 1.5 steps lets the residual reach two steps.
     - The tracker holds the residual within 0.75 of a step.
     - TRACK.limit is half the largest step in counts. Bench ``band_drift`` prints the largest true residual, 0.334 % at ss_1v14_125c (row band_drift_residual, at most 1.25 %); logic bench case ``track_ramp`` reads 0.861 % at most on the model at tt, against 1.033 % with a limit of 0.75 of the largest step (design note "Tracker limit at 0.75 of a step let the residual pass 0.94 %").
     - covered
   * - DR23
     - serious
     - inj came from a decoder held in reset until lock, so injection never turned on.
     - The sequencer owns an injection enable and a code override after the decoder's register.
     - Logic bench: inj is 0 at every count and nonzero during the lock check, and training reaches
       LOCKED.
     - covered
   * - DR24
     - serious
     - The lane and the mismatch deck did not fit the CPU budget of CI.
     - Hand-written flip-flops and trim selects, a one-slicer mismatch deck, the tracking ring in its
       own bench; KLU for the lane's segments, two segments with the edge words checked in them,
       the model built beside the block runs, and the other benches at a lower priority than the lane.
     - The lane bench prints ``cpu_s_per_bit``: 1.11 at tt in the clean-clone CI run at commit 07ee02d
       (schematic), which took 23 minutes of wall time on 8 cores; the mismatch bench takes about 10 CPU
       seconds a sample.
     - covered

Fourth review: the drawn ring, the logic and the model
------------------------------------------------------

The lane with its logic, model and drawn ring core was read part by part (logic, model, layout, circuits, documents and tests) with short scratch runs, a clean-clone CI run and a side-by-side CPU run, and the changes to the plan were read again once. Where the repair is not built yet, the case stands in ``signoff/pending``. Rows R6 to R8 are findings of the same reading that the plan does not number.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR25
     - serious
     - ``offset_start`` and ``cdr_run`` reached clk125 logic straight from ref125, so two state bits of the trim search could take a level on different edges and restart the search on live data.
     - Every level from the sequencer into clk125 logic passes two clk125 flops, and ``cal_fail_any`` is registered on clk125 before its synchroniser.
     - Logic bench check ``clk125_inputs_on_clk125_edges`` in every case: on the logic of 3e630d9 it failed in 9 of 10 cases (prbs7: offset_cal's start changed 2058 ps after a clk125 edge at 52.05 us), and it passes on the repaired logic. ``ref125_inputs_on_ref125_edges`` holds the other direction.
     - covered
   * - DR26
     - serious
     - A restart cleared train_seq but not freq_pick, so a count in flight was taken for a new pick and the lock counts outlived the restart.
     - A restart clears the pick with its window, search and counts, and the lock counts, cause and training time.
     - Logic bench case ``restart``: a restart in every state of training, each followed by a fresh pick from code 32 and cleared status, and LOCKED at the end. 45 of its 58 checks failed on the logic of 3e630d9 (a pick restarted in PICK went on counting 44 46 45 45) and none fail now.
     - covered
   * - DR27
     - serious
     - The PRBS checker took an all-zero input after lock as error-free.
     - Every bit of a silent word counts as an error once the checker has locked.
     - Logic bench case ``dead_input`` (transmitter stuck at 0 after LOCKED): 4 errors in 4 us on the logic of 3e630d9, 7840 and ``prbs_lock`` dropped now; ``prbs_tb`` counts 1600 errors for 100 silent words (3 before).
     - covered
   * - DR28
     - minor
     - ``locked`` was decoded from the state and crossed into clk125 unregistered, so ``rx_valid`` could pulse while the state passed through 1011.
     - ``locked`` and ``failed`` are registered on ref125 before they cross.
     - ``status_tb`` (Icarus) requires both to be register outputs that follow the state one cycle late: it failed on the decode of 3e630d9. The logic bench's ``rx_valid_only_locked`` passes on both, since a zero-delay simulation shows no glitch.
     - covered
   * - DR29
     - minor
     - The override's select took effect a cycle before its code, so the rotator went to code 0 for one cycle, and the pick counted a code twice when bit 0 was rejected.
     - The override decoder takes the next cycle's code, so select and code change on one edge, and every code of the pick is counted once, as ``surotor/freqpick.py`` does.
     - Logic bench case ``override_sweep`` (override on at code 37 from a running CDR: on 3e630d9 one value of ``inj`` was code 0's mapping) and the check ``pick_routine`` in every case; ``tests/test_freqpick.py`` runs ``pick_tb`` and ``surotor/freqpick.py`` on seven tables (6 of 7 counted once more on 3e630d9).
     - covered
   * - DR30
     - serious
     - Each o_n node of the drawn ring couples 0.80 fF to injp and 0.39 fF to injn, a path from the reference with every injector off, so the pull and the pick depend on the reference's phase.
     - Every node couples to both injector lines alike, and the ring benches count at three reference phases.
     - Bench ``ring_coupling`` on the extraction (row inj_imbalance, at most 0.05 fF): 0.0145 fF on the balanced drawing, 0.410 fF on the drawing before. ring_pick and ring_free count the picked code and its neighbours at three reference start phases and print the worst residual; at ff_1v26_m40c and 125 C pull_phase_pct reads 0.003 % on the balanced drawing against 0.087 % before (``signoff sim``, extracted ring core).
     - covered
   * - DR31
     - serious
     - Both aggressors share the victim's bit times, so crosstalk is sampled at one phase.
     - Aggressors at their own timing (DR33).
     - Model eye at aligned and chosen phases; rows horizontal_eye and jitter_tolerance.
     - open; pending ``aggressor_timing``
   * - DR32
     - serious
     - The CI budget left out several benches and would not end in two hours on 2 cores.
     - Every CI bench in the cost table; the characterisation and the lane cut in CPU; ``.ci/run`` prints its CPU minutes.
     - ``.ci/run`` prints ``ci wall time`` and ``ci cpu time``: 24.9 minutes and 149.1 CPU minutes in the clean-clone run of d8c224d on 8 cores, and 37.4 minutes and 218.2 CPU minutes in that of 5e31195, with the clock path's benches added. The design note "CI cost above its budget" compares the lane bench at tt side by side with 3e630d9 (characterisation 0.60, lane transient 0.77) and puts the whole run at about 0.8 of 3e630d9's CPU.
     - open: CPU after three attempts, and the wall time again since the clock path's benches; pending ``ci_cpu``
   * - DR33
     - serious
     - A transistor lane at one aggressor phase and a model averaged over phase can differ by more than the 20 % window.
     - The transistor lane runs at the worst joint phase of the model's sweep, and the comparison uses those phases.
     - Rows vertical_eye and model_agreement at the printed phases.
     - open; pending ``aggressor_timing``
   * - DR34
     - serious
     - Moving the slicers' trim decode into the logic saves little CPU, widens the bus and breaks the slicer fault.
     - The decode stays in the slicer.
     - The CI cost table in the plan; no change to the slicer.
     - covered
   * - DR35
     - serious
     - 1 ms of CDR updates cannot show the dither tail at 1e-12, so the horizontal eye's margin rests on an unseen weight.
     - The tail is bounded from the filter's gains and latency, or fitted across seeds and carried to 1e-12.
     - Model prints the extrapolated weights; row horizontal_eye.
     - open; pending ``dither_tail``
   * - DR36
     - minor
     - The front end was fitted on the same PRBS7 patterns that it was compared on, and a tracker correction crossing a synchroniser would land late.
     - Fit on PRBS15 or PRBS31 and compare on PRBS7; frequency and rotator steps on one clk125 edge.
     - model_agreement for the fit. The frequency and rotator steps on one clk125 edge: logic bench case ``track_step``, which failed on the deliberate test bug ``logic_track_shift_late`` (correction a cycle late).
     - tracker covered; the fit open, pending ``frontend_fit_pattern``
   * - DR37
     - serious
     - The ring benches judged lock over a few nanoseconds, so a ring slipping 1 ps a cycle passed.
     - Lock is judged over about 20 reference cycles after settling.
     - ``lock_check`` in ``surotor/ringchar.py`` judges the last 21 readings after 26 settling cycles, at most 1 ps of drift, for ring_lock, ring_char and the characterisation that the lane's pick takes; a ring slipping 1 ps or 0.06 ps a cycle fails its test. ring_lock at ss_1v14_125c read 0.69 and 0.70 ps of drift at codes 0 and 4 and stays locked (2.84 ps under the old check), rows ring_locked and ring_lock_spacing met at every corner (``signoff sim``).
     - covered
   * - DR38
     - serious
     - The lock check (1024 +- 2) passed a free ring within 0.2 % of the reference, so injection stuck off went unseen.
     - A turning count: with the code stepped +1 every ref125 cycle a locked ring counts 4 more than at code 0 and a free ring the same, and training passes only on a gain of 3 to 5.
     - Logic bench case ``stuck_off`` (ring deaf to ``inj``, 0.1 % fast): on the logic of 3e630d9 training reached LOCKED at 55.15 us, now FAIL with cause lock in CHECK_TURN; prbs7 reads a gain of 4.
     - covered
   * - R6
     - serious
     - Logic-bench checks that could not fail: ``restart_relocks`` passed a restart that did nothing, ``silent`` passed with or without the zero-stream rule because crosstalk made random bits, ``cause_none``, ``lock_counts``, ``no_cal_fail``, ``within_limit``, ``failed_in_calibration`` and ``within_timeout`` restated register fields, and ``pick_at_limit`` accepted code 0. Cause band, cause cdr, a lock failure at code 4, a calibration time-out, a slow transmitter and ``rx_data`` and ``rx_edge`` against the sent bits were not exercised.
     - The bench records the state sequence, the state-entry edges, its own clk125 counts and window lengths, the trims at the limit, the rotator's drift and the sent bits, and compares every status field with those records. The silent case holds the far-end transmitter at 0 with both aggressors off. Cases band_fail, cdr_fail, four_fail, cal_timeout, tx_slow and rx_words were added.
     - Logic bench, 16 cases (row logic_cases). Fourteen deliberate test bugs (``tests/faults/logic_*.patch``) were each applied once to a copy and run with the cases named, on the logic of 2898d95; the logic document lists the checks that failed on each. Those runs are not part of CI.
     - covered
   * - R7
     - minor
     - The channel netlist's regeneration was compared by the project's own ``cmp`` and test, a check that the sign-off makes.
     - ``signoff/lane.toml`` lists the netlist as a ``[[rebuilt]]`` view, built by ``make channel``; the project's compare and test were removed.
     - The sign-off's rebuilt check in every CI run.
     - covered
   * - R8
     - minor
     - With the sign of the lock-phase shift per percent flipped in the characterisation, every test passed; the test that the design note names had been removed.
     - ``shift_per_percent`` in ``surotor/ringchar.py`` holds the computation.
     - ``test_slower_ring_locks_later`` in ``tests/test_ringchar.py``, known answers that fail on either sign flip.
     - covered
   * - R9
     - serious
     - Under mismatch the drawn ring's clocks miss the 18 ps spacing line in every sample (30 samples at tt: 30.16 ps mean, 39.68 ps worst, 23 of 30 failing the lock check at codes 0 and 4). The design's own spacing takes 17.13 ps of the line, and a clock deviates by 5.80 ps sigma, mostly the cml2cmos buffers' delay, spread over their input inverters, output chain, second pair and back-end bias.
     - None yet. A resized buffer lowered its delay sigma by a quarter and was not taken (design note "cml2cmos delay mismatch beyond the input pair"). A per-clock delay trim set at training would remove the static part, 4.56 of 4.59 ps sigma.
     - Bench ``ring_mismatch``, row ring_mismatch_spacing (two samples in CI) and ``make ring_mismatch``.
     - open; pending ``ring_mismatch_spacing``
   * - R10
     - minor
     - With the tracking ring inside the lane netlist, the lane transient cost 1.3 times as much CPU for a ring that only runs free there.
     - The lane bench simulates ``lane_core`` and adds the tracking ring's supply current from a short run of its own at the same codes; the product's ``lane`` still holds the tracking ring.
     - Bench ``lane``: energy_lane_core_pj_per_bit, energy_track_pj_per_bit and their sum in row energy (9.78 pJ/bit at tt, ``signoff sim``).
     - covered
