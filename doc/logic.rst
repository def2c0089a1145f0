Lane control logic
==================

``lane_ctrl`` is the lane's digital controller. It pairs the 8-bit words of the demultiplexers into 16-bit words, trains the lane after reset, runs the bang-bang CDR that drives the rotator, checks PRBS7 or PRBS31, and holds the control and status registers. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with the file list in ``rtl/files.f``.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - lane_ctrl
     - top, reset synchronisers, output registers of the core side
   * - apb_regs
     - APB registers and every crossing to and from pclk
   * - gearbox
     - 8:16 for data and edges, clk250 to clk125
   * - freq_pick
     - clk125 counter and count window, binary search of the frequency code, lock-check counts
   * - train_seq
     - training sequence, time-outs, injection enable, code override and the injection gates
   * - offset_cal
     - trim search of the eight slicers with ``cal`` asserted
   * - cdr_filter
     - Alexander phase detector, majority vote, proportional and integral paths, lock detector
   * - rotator_decode
     - rotator code to ``inj[31:0]``, registered
   * - prbs_gen, prbs_check
     - PRBS7 and PRBS31 pattern generator, self-synchronising checker with error counter
   * - reset_sync, sync_bit, sync_bundle
     - reset synchroniser, two-flop synchroniser, handshake crossing of a multi-bit word

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - rst_n
     - in
     - asynchronous reset of the lane, active low
   * - clk250, data_word[7:0], edge_word[7:0]
     - in
     - demultiplexer words and their clock (``data[7:0]`` and ``edge[7:0]`` of the lane)
   * - clk125
     - in
     - ring divided by four, rising shortly after a clk250 edge
   * - ref125
     - in
     - reference divided by four
   * - band[1:0], fine[3:0]
     - out
     - frequency code, ``band`` the top two bits
   * - inj[31:0]
     - out
     - injector bits, node m in ``inj[4m+3:4m]``
   * - trim[47:0]
     - out
     - slicer trims, field k in ``trim[6k+5:6k]`` for D0 to D3 and then E0 to E3
   * - cal
     - out
     - steers CTLE1's tails into the dummy pair during offset calibration
   * - rx_data[15:0], rx_edge[15:0], rx_valid
     - out
     - words for the core on clk125 with ``rx_data[0]`` the earliest bit, and ``rx_valid`` asserted while training is LOCKED
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready, pslverr
     - APB
     - register port, no wait states, ``pslverr`` on an unmapped address

Clock domains
-------------

.. list-table::
   :header-rows: 1

   * - Clock
     - Logic
     - Reset released
   * - ref125
     - train_seq, freq_pick's window and search, override decoder, status source
     - with ``rst_n``, through a synchroniser
   * - clk125
     - freq_pick's counter
     - with ``rst_n``
   * - clk125
     - gearbox output, offset_cal, cdr_filter, prbs_gen, prbs_check, core outputs
     - once the lock check has passed (``data_run``)
   * - clk125
     - rotator_decode of the CDR path
     - when injection turns on (``inj_enable``)
   * - clk250
     - gearbox input
     - with ``data_run``
   * - pclk
     - apb_regs
     - with ``presetn``, through a synchroniser

Every reset is asserted asynchronously and released through a two-flop synchroniser in its own domain. Only the clk125 counter runs while the ring is free, so it is the one path that must close at 5 ns, because a trial code can set the free-running ring up to 1.6 times fast. The rest of the clk125 logic is in reset until the ring has passed its lock check.

Single-bit levels cross through two flops. ``restart`` crosses from pclk to ref125 as a toggle. The override field crosses from pclk to ref125, and the status words from ref125 and from clk125 to pclk, through ``sync_bundle``, which reloads its source register only after the destination has taken the last word. The clk125 counter is read by ref125 only before and after a count window, while it stands still.

The gearbox loads a 16-bit pair on the clk250 edges that fall between clk125's rising edges. A toggle on clk125, sampled on clk250, tells it which edges those are, so the pair reaches the clk125 register with a whole clk250 cycle of setup.

``inj`` is formed after two registers, the CDR decoder's on clk125 and the override decoder's on ref125, by static gates: ``inj = inj_enable ? (override ? override_inj : decoded_inj) : 0``. The enable and the select are ref125 registers. ``inj`` is therefore 0 during every count of the frequency pick, whatever the CDR decoder holds, and the CDR decoder leaves reset when injection turns on.

Register map
------------

.. list-table::
   :header-rows: 1

   * - Offset
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - rw
     - [0] restart (write 1 to retrain, reads 0), [1] prbs31 (0 checks PRBS7), [2] cdr_slow (CDR update every second clk125 cycle), [3] pattern (``rx_data`` from the generator). The reset value is 0x0.
   * - 0x04
     - OVERRIDE
     - rw
     - [0] enable, [13:8] rotator code, acting only in LOCKED or FAIL
   * - 0x08
     - STATUS
     - ro
     - [3:0] state, [6:4] cause, [8] locked, [9] failed, [10] cdr_locked, [11] prbs_lock, [23:16] cal_fail (bit k for trim field k)
   * - 0x0C
     - FREQ
     - ro
     - [5:0] frequency code, [27:16] pick count at that code
   * - 0x10
     - LOCK_COUNT
     - ro
     - [11:0] count at rotator code 0, [27:16] count at code 4
   * - 0x14
     - CDR
     - ro
     - [5:0] rotator code, [25:16] integral (two's complement)
   * - 0x18
     - TRIM_DATA
     - ro
     - [23:0] ``trim[23:0]``, D0 to D3
   * - 0x1C
     - TRIM_EDGE
     - ro
     - [23:0] ``trim[47:24]``, E0 to E3
   * - 0x20
     - ERRORS
     - ro
     - PRBS bit errors since the checker first locked, saturating
   * - 0x24
     - TRAIN_TIME
     - ro
     - [15:0] ref125 cycles from the start of training to LOCKED or FAIL, saturating
   * - 0x28
     - CDR_GAIN
     - rw
     - [5:0] proportional (step in 1/32 LSB), [14:8] slew_step (in 1/32 LSB), [19:16] slew_run (agreeing votes before the slew step, 0 for never). The reset value is 0x2009.

The control fields reach their domains a few cycles after the write, and the three fields of CDR_GAIN reach the filter together. Status lags its source by a few pclk and source cycles, and a field from clk125 keeps its last value while clk125 is stopped.

Training sequence
-----------------

Training starts by itself when ``rst_n`` is released and again on a write of CTRL.restart. The sequencer runs on ref125 (8 ns). Each state has its own limit, counted from its entry, and the state's limit is either a fixed wait or a time-out that ends training in FAIL with the cause shown.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Action
     - Leaves on
     - Limit
     - Cause on time-out
   * - IDLE
     - 0
     - every output off, ``inj`` 0
     - next cycle
     - 1 cycle
     -
   * - PICK
     - 1
     - frequency pick with ``inj`` 0
     - pick done
     - 5000 cycles (40 us)
     - band
   * - INJECT
     - 2
     - injection on at rotator code 0
     - wait
     - 250 cycles (2 us)
     -
   * - CHECK_ZERO
     - 3
     - count at code 0
     - count done
     - 1500 cycles (12 us)
     - lock
   * - SETTLE_FOUR
     - 4
     - code 4
     - wait
     - 64 cycles
     -
   * - CHECK_FOUR
     - 5
     - count at code 4
     - count done
     - 1500 cycles (12 us)
     - lock
   * - CAL_SETTLE
     - 6
     - data side out of reset, code 0, ``cal`` asserted
     - wait
     - 64 cycles
     -
   * - CAL
     - 7
     - offset calibration
     - done
     - 1250 cycles (10 us)
     - offset
   * - CAL_RESULT
     - 8
     - read ``cal_fail``
     - wait
     - 2 cycles
     -
   * - CDR
     - 9
     - ``cal`` released, override off, CDR running
     - cdr_locked
     - 7500 cycles (60 us)
     - cdr
   * - PRBS
     - 10
     - PRBS checker
     - prbs_lock
     - 2500 cycles (20 us)
     - prbs
   * - LOCKED
     - 11
     - ``rx_valid`` asserted
     - restart
     -
     -
   * - FAIL
     - 12
     - outputs held as they were
     - restart
     -
     -

A count passes the lock check when it lies within 1024 +- 2. A count outside it at either code ends training with cause lock, which is how a ring that no code can bring near the reference is reported. The pick ends with cause band if clk125 made no edge at the chosen code. Cause offset follows a time-out of the calibration or any ``cal_fail`` bit.

The cause field reads 0 (none), 1 (band), 2 (lock), 3 (offset), 4 (cdr) or 5 (prbs). With every state at its limit, training ends within 157 us, so a training that reaches LOCKED at all does so within the 200 us of the specification.

Frequency pick and lock check
-----------------------------

A count is the number of clk125 rising edges while the window, 512 ref125 cycles for the pick and 1024 for the lock check, is high. The window opens 16 ref125 cycles after the code was set, crosses to clk125 through two flops, and gates the counter. The counter is read 32 ref125 cycles after the window closes, which covers three clk125 cycles of a ring down to 0.4 times the reference. A ring that does not run at all counts 0.

The search follows the algorithm of ``surotor/freqpick.py``. From code 0 each bit from the top is set while the count stays at or below 512. The code above is then taken if its count is strictly nearer 512. A code is counted once, so the pick takes six to eight windows, 27 to 36 us. Reset and restart put the code back to 0, the slowest ring.

Offset calibration
------------------

All eight slicers are trimmed together while ``cal`` is asserted and the far end may keep sending. Slicer k < 4 gives data bits k, k + 4, k + 8 and k + 12 of each 16-bit word, and edge slicer k likewise in the edge word, so eight words give 32 decisions a slicer. The majority is 1 if more than 16 are 1.

The first vote, at trim 0, fixes the sign: a majority of 1 means the threshold lies below the input and the trim must be positive. Magnitude bits 4 to 0 are then tried in turn, and a bit that turns the majority over is cleared. Each vote waits 8 words for the new trim to reach the gearbox, so the search takes about 100 clk125 cycles (0.8 us). A slicer whose magnitude ends at 31 never saw its output change and gets its ``cal_fail`` bit.

CDR filter
----------

The phase detector takes 16 pairs from each word. Pair j holds data bits j - 1 and j and the edge sample between them, the previous word giving bit -1 and its edge. A pair with a transition votes late when the edge sample equals the later bit and early when it equals the earlier one. A late clock moves the rotator code up, which moves every phase earlier.

Each update adds the proportional step in the direction of the vote, and the integral, to a 16-bit phase whose top six bits are the rotator code. The proportional step is a fraction of an LSB, so the code moves only on the sum of several votes, and no single vote moves it by more than one code.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - update
     - every clk125 cycle (8 ns), or every second cycle with both words voting together while CTRL.cdr_slow is set
   * - vote
     - sign of late minus early pairs, none on a tie
   * - proportional step
     - CDR_GAIN.proportional / 32 LSB a vote, 9/32 LSB at reset
   * - slew step
     - CDR_GAIN.slew_step / 32 LSB in place of the proportional step from the CDR_GAIN.slew_run-th agreeing vote of a run on, off at reset
   * - integral
     - plus or minus 1 a vote, held at +-511
   * - integral to phase
     - integral / 1024 LSB an update
   * - phase
     - 16 bits with ten fraction bits, the code its top six, modulo 64
   * - proportional slew at reset
     - 2.2e6 UI/s
   * - frequency range of the integral
     - +-0.5 LSB an update, 1950 ppm at one update a cycle
   * - integral at 200 ppm
     - 52 at one update a cycle, 105 at one every second cycle
   * - lock detector
     - windows of 256 updates, locked when both directions vote at least 32 times

The decoder register is loaded with the code that the filter computes in the same cycle, so a gearbox word reaches ``inj`` through one register. The filter holds its code while training is not in CDR and starts at code 0, the code that the override left, so the rotator does not jump at the hand-over.

A code change reaches the words that the filter reads about three updates later at one update a cycle, because the demultiplexer's latency (5.6 ns), the 8 ns that a word spans and the ring's settling (2.3 ns time constant) come on top of the decoder register. After the phase has crossed the optimum it therefore runs on for about three steps before the votes turn, and the code spans that overshoot plus the one LSB by which it rounds the phase down. With whole-LSB steps the dither is (2L - 1) LSB or more, 5 LSB at L = 3 against the 3 LSB that the horizontal-eye budget allows. The reset step is the smallest that gives the 2.0e6 UI/s that jitter tolerance at 1 MHz needs with the integral carrying 200 ppm, and its overshoot of 0.84 LSB keeps the code within 3 LSB. One step less gives 1.95e6 UI/s. Updating every cycle shortens the time that the loop runs on, so the same slew costs less overshoot than at every second cycle.

The slew step adds slew only where a run of votes agrees, and it is off at reset. A run in slew also overshoots by about three slew steps, which the proportional steps then have to work back. With a 2 LSB slew step that return takes longer than the run length, so the next run slews again and the loop stays in a limit cycle. A 1 LSB slew step after 12 agreeing votes stayed stable but added only one staircase step of tolerance at 1 MHz and nothing at 10 MHz, where half a period of the jitter is about six updates.

PRBS checker
------------

Each received bit is compared with the exclusive or of the two received bits at the polynomial's taps (b[k - 6] and b[k - 7] for PRBS7, b[k - 28] and b[k - 31] for PRBS31), so the checker needs no seed and one flipped bit reads as three errors. A count of error-free words clears on any error and while the last 7 (PRBS7) or 31 (PRBS31) received bits are all zero, because a stream of zeros satisfies the taps. The checker is locked after 64 error-free words. Errors are counted from the first lock until the data side is reset. The generator sends the sequences of ``channel/sources.py`` from seeds 0x7F and 0x7FFFFFFF, and reseeds when the order changes.

Verification
------------

``make -C tests/logic`` runs Verilator's lint with ``-Wall`` (one waiver, for the unused bits of the APB write bus, in ``tests/logic/lint.vlt``), a Yosys synthesis of ``lane_ctrl`` through ``read_slang`` that must finish with no latch, and the Icarus reset test. The reset test drives every input to a known value, runs the four clocks with unrelated periods, and counts the output bits that are x or z in reset and for 2 us after it. The small Icarus benches in ``tests/logic`` check the decoder against ``surotor/rotator.py``, the generator against ``channel/sources.py``, the checker, the pick, the trim search and the filter, and run under pytest.

The logic bench, ``benches/logic.py``, builds ``lane_ctrl`` with the real-number lane model under Verilator and runs each case from reset with the transmitter 200 ppm fast, fixed seeds, and the model's noise and jitter on. Every case prints its checks, and the bench prints ``failures``, ``cases`` and the reset test's ``unknown_outputs``. A case run by hand takes ``+trace=FILE`` for one line of the data side a clk125 cycle, and ``+cdr_slow=1`` or ``+cdr_gain=HEX`` to write CTRL.cdr_slow or CDR_GAIN before reset is released.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - What it holds
   * - prbs7
     - LOCKED within 200 us with cause none, ``inj`` 0 in every pick count and nonzero in both lock-check counts, lock counts within 1024 +- 2, no ``cal_fail``, CDR_GAIN at its reset value, no PRBS error for 20 us after lock
   * - prbs31
     - as prbs7 with PRBS31 sent and checked
   * - cal_fail
     - slicer E2 offset 40 trim steps: FAIL with cause offset during calibration and ``cal_fail`` = 0x40 alone
   * - cal_sending
     - eight offsets within the trim range while the far end sends PRBS7: every trim within 1.5 steps of the value that cancels its offset, LOCKED
   * - ring_out
     - every ring frequency scaled to at most 0.8 of the reference: pick at a code limit, FAIL with cause lock within the lock check's time-outs
   * - override_sweep
     - after LOCKED, the override swept 0 to 63 to 0 up and then down, ``inj`` equal to the mapping at every code, one unit moved to the next node at every step and at both wraps and the ring model reading the same code, then a restart that locks again
   * - silent
     - no victim data: never LOCKED, PRBS never locked, FAIL with cause cdr or prbs

Results
-------

Every figure below is from the model with the real logic, with ``tests/cases/model_tt.params`` (tt_1v20_27c) and the model's noise and jitter on. No transistor or gate-level run is involved. The logic bench's figures come from ``python3 benches/logic.py`` at seed 1 with the transmitter 200 ppm fast.

.. list-table:: Logic bench
   :header-rows: 1

   * - Case
     - Checks
     - Failed
     - Ends in
   * - prbs7
     - 12
     - 0
     - LOCKED at 54.8 us
   * - prbs31
     - 12
     - 0
     - LOCKED at 54.8 us
   * - cal_fail
     - 7
     - 0
     - FAIL, cause offset, ``cal_fail`` 0x40, at 52.7 us
   * - cal_sending
     - 14
     - 0
     - LOCKED, every trim within 0.7 steps of its target
   * - ring_out
     - 7
     - 0
     - FAIL, cause lock, at code 63, 8.6 us after the lock check began
   * - override_sweep
     - 11
     - 0
     - 65 codes each way as mapped, LOCKED again 54.8 us after restart
   * - silent
     - 6
     - 0
     - FAIL, cause prbs

The reset test reads ``unknown_outputs = 0``.

.. list-table:: Training time in the prbs7 case
   :header-rows: 1

   * - Step
     - Model time (us)
   * - frequency pick, seven counts
     - 31.5
   * - injection on, settle
     - 2.0
   * - lock check at codes 0 and 4
     - 17.8
   * - offset calibration with its settling
     - 1.4
   * - CDR to lock
     - 2.1
   * - PRBS lock
     - 0.01
   * - total, reset released to LOCKED
     - 54.8

The PRBS checker runs from the end of the lock check, so it is locked by the time the CDR is. The fastest clk125 seen in training was 126.8 MHz (7.9 ns).

CDR settings
~~~~~~~~~~~~

The reset gains at both update rates, and the first version of the logic at both, were run by ``python3 -m surotor.lanemodel tests/cases/model_tt.params`` (with ``--cdr-slow`` where the update is every second cycle). The other settings were run with the train, eye and jtol runs of ``surotor/lanemodel.py`` from a copy of the closed-loop bench with one APB write of CDR_GAIN added before ``rst_n`` is released. That write moves the noise's realisation, so the reset setting read 2 LSB of dither there at seed 1 against 3 in its own run. Dither is the rotator code's peak-to-peak span at 0 ppm from 4000 UI after LOCKED over the next 16000 UI. Jitter tolerance is at 200 ppm. Errors are the PRBS7 errors counted by the logic over the same 16000 UI.

.. list-table:: CDR settings in the model at tt, seed 1 unless stated
   :header-rows: 1

   * - Update
     - Proportional step (LSB)
     - Slew step
     - Dither (LSB)
     - Horizontal eye (UI)
     - Jitter tolerance at 1 MHz (UIpp)
     - Jitter tolerance at 10 MHz (UIpp)
     - Errors
   * - every second cycle
     - 1, 2 on a unanimous vote (first version)
     - none
     - 8
     - 0.11
     - 0.5
     - 0.1
     - 0
   * - every cycle
     - 1, 2 on a unanimous vote (first version)
     - none
     - 14
     - 0
     - 0
     - 0
     - 18
   * - every second cycle
     - 1
     - none
     - 4
     - 0.35
     - 0.7
     - 0.2
     - 3
   * - every cycle
     - 1
     - none
     - 8
     - 0.11
     - 0
     - 0
     - 3
   * - every second cycle
     - 17/32
     - none
     - 4
     - 0.35
     - 0.9
     - 0.25
     - 0
   * - every second cycle
     - 9/32
     - none
     - 3
     - 0.41
     - 0.5
     - 0.4
     - 0
   * - every cycle
     - 12/32
     - none
     - 4
     - 0.35
     - 1.1
     - 0.25
     - 0
   * - every cycle
     - 10/32
     - none
     - 4
     - 0.36
     - 1.0
     - 0.25
     - 0
   * - every cycle (reset setting)
     - 9/32
     - none
     - 3 at seeds 1 to 3
     - 0.41 at seeds 1 to 3
     - 0.9 at seeds 1 to 3
     - 0.3 at seeds 1 to 3
     - 0
   * - every cycle
     - 8/32
     - none
     - 2, 3, 2 at seeds 1 to 3
     - 0.47, 0.41, 0.47
     - 0.8 at seeds 1 to 3
     - 0.3 at seeds 1 to 3
     - 0
   * - every cycle
     - 9/32
     - 1 LSB after 12 votes
     - 2, 3 at seeds 1 and 2
     - 0.47, 0.41
     - 1.0
     - 0.3
     - 0
   * - every cycle
     - 9/32
     - 2 LSB after 15 votes
     - 2, 3 at seeds 1 and 2, then a limit cycle after the phase jumps
     - 0.47, 0.41
     - 0.3
     - 0.3
     - 0, then 596 and 421 with the jumps
   * - every cycle
     - 9/32
     - 2 LSB after 10 votes
     - 14, 17 at seeds 1 and 2
     - 0
     - 0.2
     - 0.3
     - 155, 430

The 8/32 step gives the least dither but falls short of the 2.0e6 UI/s of proportional slew. Updating every second cycle tolerated more jitter at 10 MHz at the same step, because the loop then follows less of a jitter that it can only follow late, but 9/32 LSB every 16 ns tolerates no more than 0.5 UIpp at 1 MHz. The CDR locked 2.1 us after entering CDR at one update a cycle and 4.1 us at one every second cycle, in both cases the lock detector's two windows, and training took 54.8 us and 56.8 us at those rates, at 0 and at 200 ppm alike. The only exception was the 2 LSB slew step after 10 votes, which locked up to 1.1 us later. The model's latency figures at the reset setting are 4.3 to 5.0 updates from the answer to the 4 LSB phase jumps (``loop_latency_updates``), which includes the votes that the fractional step needs to move the code, and 3.1 to 3.5 updates from the limit cycle's period (``limit_cycle_updates``).

The logic bench's trace of the prbs7 case (``+trace``, seed 1) gives the same picture at the reset setting. At 0 ppm the code spans 2 LSB in 19 of the 1 us windows from 2 us to 22 us after LOCKED and 3 LSB in one, and 3 LSB over the whole 20 us. At 200 ppm the code follows the ramp of 6.4 LSB/us and stays within 3.3 LSB peak to peak of it in every window, a figure that includes the 1 LSB by which a staircase departs from a straight line. Neither run made a PRBS error.
