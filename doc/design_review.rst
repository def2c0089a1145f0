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
       while PRBS7 arrives.
     - PENDING
   * - DR4
     - serious
     - A DC-coupled channel lets the transmitter's common mode override CTLE1's input bias.
     - The channel model ends with the board's AC-coupling capacitors.
     - Bench ``frontend_cm`` prints CTLE1's input common mode for transmitter common modes of 0 and
       1.2 V.
     - PENDING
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
     - PENDING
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
     - Row prbs7_bits.
     - PENDING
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
     - Row slicer_offset with the untrimmed worst printed beside it.
     - PENDING
