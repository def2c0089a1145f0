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
     - Model bench rows horizontal_eye and jitter_tolerance.
     - not built (model and logic)
   * - DR6
     - minor
     - Phase spacing ignored equation (16) and the band residual.
     - Spacing budgeted at +-18 ps; the model takes the phases measured on the transistor ring.
     - Model bench prints the worst spacing error.
     - not built (model)
   * - DR7
     - minor
     - INL rises with band residual, which the budget ignored.
     - The budget includes the residual when it picks N1.
     - ``python3 model/budget.py`` prints INL against residual; row rotator_inl.
     - budget covered; row not built
   * - DR8
     - minor
     - One LSB per 8 ns tracks at most 0.24 UIpp at 10 MHz.
     - The filter takes a 2 LSB step on a unanimous vote.
     - Stretch row jitter_tolerance_10mhz.
     - not built (logic and model)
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
     - Logic-bench case with a ring outside the bands.
     - not built (logic)
   * - DR11
     - minor
     - 100 settling bits plus 508 compared leave out channel delay and pipeline.
     - The lane runs about 650 bits.
     - Row prbs7_bits: the lane bench compares 528 bits after 64 bits of settling in each of
       three segments.
     - covered
   * - DR12
     - minor
     - On the fastest band at the fast corner clk125 runs near 5.7 ns during band pick.
     - Band search from the slowest band; the logic closes at 6.4 ns.
     - Rows logic_period and setup_slack.
     - not built (logic)
   * - DR13
     - minor
     - 240 draws of an 11 mV sigma reach about 41 mV, beyond a +-40 mV trim.
     - Trim of at least +-50 mV in steps of at most 2.5 mV.
     - Bench ``slicer_trim`` prints the trim step and range at each corner; row slicer_offset
       waits for a mismatch bench that fits in CI.
     - range covered; row pending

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
     - Logic-bench case with a silent input that must end in FAIL with cause prbs.
     - not built (logic); pending ``silent_input``
   * - R2
     - The lane bench compares data words only, so an edge path that is late by a word, reversed or
       inverted passes every row while the CDR could never lock.
     - edge[i] is the sample between data[i] and data[i+1] (datasheet, Ports).
     - A lane run with the code moved by 8, where the edge slicers sample eye centres, comparing the
       edge words with the sent bits.
     - not built; pending ``edge_words``
   * - R3
     - The order of the eight trim fields was undefined, so the logic and the lane could disagree and
       every search would trim the wrong slicer.
     - Field k of trim[47:0] is D0 to D3 for k = 0 to 3 and E0 to E3 for k = 4 to 7 (datasheet,
       Slicer trims).
     - A transistor run with ``cal`` asserted that drives one field at a time to both limits and
       checks that only its slicer follows.
     - table done; run pending ``trim_field_order``
   * - R4
     - The band is fixed at training. A part trained cold that warms to 125 °C drifts by a further
       part of the lock range, and its phase spacing error grows with the offset.
     - The residual that sizes Kmax and the bands includes fixed-band drift over temperature and
       supply.
     - A bench that picks the band at one end of the range and checks lock and spacing at the other.
     - not built; pending ``band_drift``
   * - R5
     - Mismatch among ring stages, injector DACs and the eight CML-to-CMOS buffers moves the phases
       apart, and the CDR can't correct spacing. The horizontal eye budget leaves 25 ps of margin.
     - Mismatch gets its own line in the horizontal eye budget, from a fixed-seed mismatch run.
     - Mismatch run of ring_core, ring_dac and cml2cmos feeding the model's rows.
     - not built; pending ``phase_mismatch``
