Lane control logic
==================

``lane_ctrl`` is the lane's digital controller. It pairs the 8-bit words of the demultiplexers into 16-bit words, trains the lane after reset, runs the bang-bang CDR that drives the rotator, checks PRBS7 or PRBS31, and holds the control and status registers. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with the file list in ``rtl/files.f``.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - lane_ctrl
     - top, reset synchronisers, synchronisers of the sequencer's levels into clk125, output registers of the core side
   * - apb_regs
     - APB registers and every crossing to and from pclk
   * - gearbox
     - 8:16 for data and edges, clk250 to clk125
   * - freq_pick
     - clk125 counter and count window, binary search of the frequency code, lock-check counts
   * - freq_track
     - tracking ring counter and its window, the main ring's residual in traffic, frequency steps with their rotator correction, the rings' code register on clk125
   * - train_seq
     - training sequence, time-outs, injection enable, code override and the injection gates, registered status
   * - offset_cal
     - trim search of the eight slicers with ``cal`` asserted
   * - cdr_filter
     - Alexander phase detector, majority vote, proportional and integral paths, lock detector
   * - rotator_decode
     - rotator code to ``inj[31:0]``, registered, the CDR's instance decoding the code of each vote outcome for the vote to select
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
   * - clktrack
     - in
     - tracking ring divided by four, about 125 MHz
   * - band[1:0], fine[3:0]
     - out
     - frequency code of both rings, ``band`` the top two bits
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
     - train_seq, freq_pick's window and search, freq_track's windows and decisions, override decoder, status source
     - with ``rst_n``, through a synchroniser
   * - clk125
     - freq_pick's counter
     - with ``rst_n``
   * - clktrack
     - freq_track's counter
     - with ``rst_n``
   * - clk125
     - gearbox output, offset_cal, cdr_filter, freq_track's code register, prbs_gen, prbs_check, core outputs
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

Every reset is asserted asynchronously and released through a two-flop synchroniser in its own domain. Only the clk125 counter runs while the ring is free, so it is the one clk125 path that must close at 5 ns, because a trial code can set the free-running ring up to 1.6 times fast. The tracking ring runs on the same code, so its counter is timed at 5 ns as well. The rest of the clk125 logic is in reset until the ring has passed its lock check.

Every single-bit level that enters logic of another domain passes two flops of the receiving clock, words cross by handshake, and every level that leaves a domain is a register output of that domain. The crossings are these.

.. list-table:: Crossings
   :header-rows: 1

   * - Level
     - From
     - To
     - Crossing
   * - ``offset_start``, ``cdr_run``
     - ref125 (train_seq registers)
     - clk125 (offset_cal, cdr_filter)
     - ``sync_bit`` in lane_ctrl, reset with the data side
   * - ``locked``
     - ref125 (registered from the state)
     - clk125 (``rx_valid``)
     - ``sync_bit``, then the output register
   * - count window
     - ref125
     - clk125 counter
     - ``sync_bit`` in freq_pick
   * - tracker's count window
     - ref125
     - clktrack counter
     - ``sync_bit`` in freq_track
   * - pick code
     - ref125 (freq_pick)
     - clk125 (freq_track's code register)
     - ``sync_bundle``, reset with the data side
   * - ``tracking``, step request
     - ref125 (freq_track registers; the request is a toggle with its direction beside it)
     - clk125 (freq_track)
     - ``sync_bit``; the direction is read once the toggle has passed its two flops
   * - step acknowledge
     - clk125 (freq_track)
     - ref125 (freq_track)
     - ``sync_bit``
   * - ``offset_done``, ``cal_fail_any``, ``cdr_locked``, ``prbs_lock``
     - clk125 registers (``cal_fail_any`` is the OR of the eight ``cal_fail`` bits, registered)
     - ref125 (train_seq)
     - ``sync_bit`` in train_seq
   * - ``restart``
     - pclk
     - ref125
     - toggle through ``sync_bit``
   * - OVERRIDE
     - pclk
     - ref125
     - ``sync_bundle``
   * - CTRL.prbs31, CTRL.cdr_slow, CTRL.pattern
     - pclk
     - clk125
     - ``sync_bit``
   * - CDR_GAIN
     - pclk
     - clk125
     - ``sync_bundle``
   * - TRACK enable and limit
     - pclk
     - ref125
     - ``sync_bundle``
   * - TRACK shift
     - pclk
     - clk125
     - ``sync_bundle``
   * - status words
     - ref125 and clk125
     - pclk
     - ``sync_bundle``
   * - ``data_run``, ``inj_enable``
     - ref125 registers
     - clk125 and clk250 resets
     - asserted asynchronously, released through ``reset_sync``

``sync_bundle`` reloads its source register only after the destination has taken the last word. A state change of several bits can pass through other codes for a moment, so ``locked`` and ``failed`` are registered from the state one ref125 cycle after it before they leave train_seq, and ``cal_fail_any`` is registered on clk125 before its synchroniser. The clk125 and clktrack counters are read by ref125 only before and after a count window, while they stand still. The gearbox's clk250 to clk125 transfer is not a crossing of this kind, because both clocks come from the ring, and it is described below.

The gearbox loads a 16-bit pair on the clk250 edges that fall between clk125's rising edges. A toggle on clk125, sampled on clk250, tells it which edges those are, so the pair reaches the clk125 register with a whole clk250 cycle of setup. The CDR filter's phase detector and the PRBS checker's tap checks take the pair on the same path, ahead of the clk125 register.

``inj`` is formed after two registers, the CDR decoder's on clk125 and the override decoder's on ref125, by static gates: ``inj = inj_enable ? (override ? override_inj : decoded_inj) : 0``. The enable and the select are ref125 registers. ``inj`` is therefore 0 during every count of the frequency pick, whatever the CDR decoder holds, and the CDR decoder leaves reset when injection turns on. The override decoder is fed the code that the next cycle will hold (OVERRIDE's code once training has ended and OVERRIDE is enabled, the sequencer's code otherwise), so the select and the decoded code change on the same ref125 edge and the rotator never sees a code other than the CDR's or the override's.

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
     - [3:0] state, [6:4] cause, [8] locked, [9] failed, [10] cdr_locked, [11] prbs_lock, [23:16] cal_fail (bit k for trim field k). ``locked`` and ``failed`` follow the state one ref125 cycle later.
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
     - PRBS bit errors since the checker first locked, saturating, each bit of a silent word counting as one
   * - 0x24
     - TRAIN_TIME
     - ro
     - [15:0] ref125 cycles from the start of training to LOCKED or FAIL, saturating
   * - 0x28
     - CDR_GAIN
     - rw
     - [5:0] proportional (step in 1/32 LSB), [14:8] slew_step (in 1/32 LSB), [19:16] slew_run (agreeing votes before the slew step, 0 for never). The reset value is 0x2009.
   * - 0x2C
     - TURN_COUNT
     - ro
     - [11:0] count of the lock check with the rotator code turning
   * - 0x30
     - TRACK
     - rw
     - [0] enable, [13:8] limit (counts of a 1024-cycle window), [29:16] shift (rotator move for one frequency code up, in 1/1024 LSB, two's complement). Written before training. The reset value is 0x600.
   * - 0x34
     - TRACK_STATUS
     - ro
     - [5:0] frequency code while tracking, [7] tracking, [17:8] steps taken (saturating at 1023), [31:20] last estimate (counts, two's complement)
   * - 0x38
     - TRACK_TRAIN
     - ro
     - [11:0] main ring's count and [27:16] tracking ring's count over the window of TRACK_COUNT

The control fields reach their domains a few cycles after the write, and the three fields of CDR_GAIN reach the filter together. Status lags its source by a few pclk and source cycles, and a field from clk125 keeps its last value while clk125 is stopped. A restart clears FREQ, LOCK_COUNT, TURN_COUNT, TRAIN_TIME, TRACK_STATUS, TRACK_TRAIN and the cause at once and the data-side fields (CDR, TRIM_DATA, TRIM_EDGE, ERRORS, the status bits from clk125) with the data side's reset.

Training sequence
-----------------

Training starts by itself when ``rst_n`` is released and again on a write of CTRL.restart. The sequencer runs on ref125 (8 ns). Each state has its own limit, counted from its entry, and the state's limit is either a fixed wait or a time-out that ends training in FAIL with the cause shown. CHECK_TURN and TRACK_COUNT were added after the first version and took codes 13 and 14, so the codes of the other states read as before.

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
   * - TRACK_COUNT
     - 14
     - both rings counted on the picked code with ``inj`` 0
     - count done
     - 1500 cycles (12 us)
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
   * - CHECK_TURN
     - 13
     - count with the code stepped by +1 every cycle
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

A static count passes when it lies within 1024 +- 2. The turning count passes when it exceeds the count at code 0 by 3 to 5. A count outside its window ends training with cause lock, which is how a ring that no code can bring near the reference, or one that does not follow the injection, is reported. The pick ends with cause band if clk125 made no edge at the chosen code. Cause offset follows a time-out of the calibration or any ``cal_fail`` bit.

The cause field reads 0 (none), 1 (band), 2 (lock), 3 (offset), 4 (cdr) or 5 (prbs). With every state at its limit, training ends within 181 us, so a training that reaches LOCKED at all does so within the 200 us of the specification.

A restart, in any state, returns the sequencer to IDLE and clears the frequency pick (its window, search, code and counts), the tracker (its window, code, steps, estimate and training counts, and the select that gives the rings its code), the lock counts, the cause and the training time on the same ref125 edge. The data side goes into reset with ``data_run``, which clears the trims, ``cal_fail``, the CDR, the PRBS checker and ERRORS. The next training therefore starts a new pick from its first count at code 32 with ``inj`` 0, and no count in flight can be taken for one of the new training. The clk125 counter is read as a difference and is not cleared, and the closed window stops it within three clk125 cycles, long before the first reading of the next count 16 cycles after it starts.

Frequency pick and lock check
-----------------------------

A count is the number of clk125 rising edges while the window, 512 ref125 cycles for the pick and 1024 for the lock check, is high. The window opens 16 ref125 cycles after the code was set, crosses to clk125 through two flops, and gates the counter. The counter is read 32 ref125 cycles after the window closes, which covers three clk125 cycles of a ring down to 0.4 times the reference. A ring that does not run at all counts 0.

The search is the algorithm of ``surotor/freqpick.py``, which the transistor benches use. From code 0 each bit from the top is set while the count stays at or below 512. The code above is then taken if its count is strictly nearer 512. The code above is always the last trial that was rejected, so its count is kept from that trial, and the only extra count is of code 0 when no bit was accepted. Every code is counted once, and the pick takes six windows, or seven when no bit was accepted (27.1 or 31.5 us). Reset and restart put the code back to 0, the slowest ring.

The lock check counts three times with injection on. The static counts at rotator codes 0 and 4 show that the ring runs at the reference, but a free-running ring that the pick left within 0.2 % of the reference passes them as well (a ring 0.1 % fast counts 1025). The third count tells the two apart. During CHECK_TURN the sequencer steps the override's code by +1 every ref125 cycle, from the state's entry, 18 cycles before the window opens, until the count is read. A higher code moves every phase earlier, so a ring that follows the injection gains 1024 LSB over the window, 16 ring periods and 4 clk125 periods, and counts exactly 4 more than at code 0. A free ring ignores the code and counts the same as at code 0 within one count. The ramp is 0.39 % of frequency, well inside the ring's 6 % lock range. Only the gain of 3 to 5 passes, so a ring that lost 4 counts, which would mean the code moves the phase the wrong way, fails as well.

Frequency tracking
------------------

On a fixed code the free ring slows by about 0.08 % per degree (0.0813 % at tt, counted at code 40 at 27 and 125 C by ``surotor/ringdrift.py``), about 13 % over -40 to 125 C, which is more than the lock range. The tracking ring is a free-running copy of the ring on the same code, and ``clktrack`` is that ring divided by four. freq_track counts it while the lane carries data, estimates the main ring's residual from it, and steps the code of both rings by one when the estimate leaves the limit, moving the rotator in the same update.

At training, TRACK_COUNT follows PICK with ``inj`` still 0. freq_pick counts clk125 over its 1024-cycle window, and freq_track counts clktrack over a window that opens and closes on the same ref125 edges. freq_track keeps the difference as its reference, the tracking ring's count less the main ring's residual (tracking count - main count + 1024). TRACK_TRAIN holds both counts.

Once training reaches LOCKED with TRACK.enable set, freq_track counts clktrack in windows of 1024 ref125 cycles, each opened 16 cycles after the last one ended and read 32 cycles after it closes, as freq_pick times its own. The estimate is the count less the reference: the tracking ring's change since training plus the main ring's residual at training, in counts of the window (one count is 0.098 %). Both rings drift alike, so a constant offset between them cancels. A higher code runs the ring faster, so an estimate above the limit steps the code down and one below minus the limit steps it up, never past 0 or 63. One window gives at most one step, and the next window opens only once the step has landed. The enable is read as each window starts, and TRACK_STATUS gives the code, the steps taken and the last estimate.

.. list-table:: Tracker settings
   :header-rows: 1

   * - Setting
     - Value at tt
     - Source
   * - window
     - 1024 ref125 cycles (8.2 us), 8.6 us with settling and reading
     - fixed, the lock check's window, so that the training counts and the traffic counts are alike
   * - limit
     - 6 counts (0.59 %)
     - TRACK.limit, half the largest step of the corner's table in counts, rounded up
   * - shift
     - -1197 (1.17 LSB down for a step up)
     - TRACK.shift, ``ring_shift_ps_per_pct`` times the step at the picked code, over 31.25 ps

The limit is a register and not the step measured at training, because a step's size depends on the code (0.67 to 1.07 % at tt, up to 1.25 % by the specification), and the step that a decision takes is known only once it has been taken. A limit of at least half the largest step never cycles, because the residual after a step then lies inside the limit on the other side. The estimate itself is off by up to three counts, one from each of the two training counts and one from the window's own, and lags the ring by up to a window (0.06 % at 165 C in 2 ms). The limit therefore sits at half the largest step, rounded up, the least that cannot cycle, so that the true residual stays within 0.75 of a step (0.94 % at 1.25 % steps, the architecture's bound). At 0.75 of the largest step (8 counts) the temperature ramp reached 1.033 %; the attempts are in ``doc/notes/freq_track-residual-limit.rst``.

A step moves the lock phase of every node by ``ring_shift_ps_per_pct`` for each percent (39.8 ps at tt), earlier for a faster ring, and the CDR alone would take tens of nanoseconds to follow. TRACK.shift holds the rotator's move for one code up in 1/1024 LSB, and a step down moves it by the negative. The CDR's phase keeps ten fraction bits, so the fraction of every correction stays in the phase and rounding does not build up over many steps. What remains is the difference between the step taken and the step the register was written for (under 0.06 % over the codes of -40 to 125 C at tt, 2.3 ps).

The frequency step and the rotator correction land on one clk125 edge. The decision, made on ref125, crosses to clk125 as one request toggle with its direction beside it. On the first clk125 edge that sees the toggle through its two flops, freq_track acknowledges it and cdr_filter takes the shift into the integral term that its next update adds to the phase. On the next edge the phase takes the shift and freq_track's code register takes the step, so ``inj`` (from the decoder's register) and ``band``/``fine`` change on that edge together. In a cycle without an update (``cdr_slow``), the phase takes the shift alone. A correction sent through a synchroniser of its own would land two or three cycles after the step and leave about 1.5 LSB of error for 16 to 24 ns (design review DR36).

Until tracking starts, the rings take their code from freq_pick. From the release of ``data_run`` freq_track's clk125 register follows the pick's code through a ``sync_bundle``, and the select, a ref125 register, moves to it at LOCKED, when both hold the same code. ``locked`` falls one cycle after a restart, so tracking starts only on two cycles of it.

In cdr_filter the shift enters beside the vote. The integral term that the phase adders take is now a register of its own, the integral plus the shift, and its three next values (integral up, down and held, each plus the shift) are added from registers ahead of the vote, which only selects. The phase adders keep their operands, so the update path gains no adder.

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

The stage is built so that it meets clk125's 6.4 ns at the slow corner without a further register (note cdr_filter-timing). The detector works on the gearbox's pair before the pair enters the clk125 word register, a path with a whole clk250 cycle, and registers late minus early for each two pairs together with the word. The vote is the sign of one signed sum of those eight counts and the held count of the previous word. A vote is up, down or none, and the streak, the integral and the next phase of each outcome depend on registers alone, so they are formed while the vote is counted. Both step sizes are added to the phase and the integral, each sum through a carry-save stage and an adder of its own, and the streak picks one. The decoder decodes the code of each outcome, and the vote only selects the next phase, integral, streak, lock counts and ``inj``.

A code change reaches the words that the filter reads about three updates later at one update a cycle, because the demultiplexer's latency (5.6 ns), the 8 ns that a word spans and the ring's settling (2.3 ns time constant) come on top of the decoder register. After the phase has crossed the optimum it therefore runs on for about three steps before the votes turn, and the code spans that overshoot plus the one LSB by which it rounds the phase down. With whole-LSB steps the dither is (2L - 1) LSB or more, 5 LSB at L = 3 against the 3 LSB that the horizontal-eye budget allows. The reset step is the smallest that gives the 2.0e6 UI/s that jitter tolerance at 1 MHz needs with the integral carrying 200 ppm, and its overshoot of 0.84 LSB keeps the code within 3 LSB. One step less gives 1.95e6 UI/s. Updating every cycle shortens the time that the loop runs on, so the same slew costs less overshoot than at every second cycle.

The slew step adds slew only where a run of votes agrees, and it is off at reset. A run in slew also overshoots by about three slew steps, which the proportional steps then have to work back. With a 2 LSB slew step that return takes longer than the run length, so the next run slews again and the loop stays in a limit cycle. A 1 LSB slew step after 12 agreeing votes stayed stable but added only one staircase step of tolerance at 1 MHz and nothing at 10 MHz, where half a period of the jitter is about six updates.

PRBS checker
------------

Each received bit is compared with the exclusive or of the two received bits at the polynomial's taps (b[k - 6] and b[k - 7] for PRBS7, b[k - 28] and b[k - 31] for PRBS31), so the checker needs no seed and one flipped bit reads as three errors. A stream of zeros satisfies the taps, and neither sequence holds 7 (PRBS7) or 31 (PRBS31) zeros in a row, so a word whose last 7 or 31 received bits are all zero is silent. A count of error-free words clears on any error and on a silent word. The checker is locked after 64 error-free words. Errors are counted from the first lock until the data side is reset, and a silent word counts all 16 of its bits, so a dead input after lock reads as errors (16 a word) and drops ``prbs_lock``. The checks of both orders are made on the gearbox's pair and registered with the word, and the order in force picks one in the word's cycle, so that the count and the 32-bit saturating sum have that cycle to themselves (note prbs_check-tap-checks). The generator sends the sequences of ``channel/sources.py`` from seeds 0x7F and 0x7FFFFFFF, and reseeds when the order changes.

Verification
------------

``make -C tests/logic`` runs Verilator's lint with ``-Wall`` (one waiver, for the unused bits of the APB write bus, in ``tests/logic/lint.vlt``), a Yosys synthesis of ``lane_ctrl`` through ``read_slang`` that must finish with no latch, and the Icarus reset test. The reset test drives every input to a known value, runs the four clocks with unrelated periods, and counts the output bits that are x or z in reset and for 2 us after it.

The small Icarus benches in ``tests/logic`` run under pytest. They check the decoder against ``surotor/rotator.py``, the generator against ``channel/sources.py``, the checker (including a dead input after lock, which must count every bit of every silent word), the trim search and the filter. ``pick_tb`` runs freq_pick on a table of ring frequencies, and ``tests/test_freqpick.py`` compares it with ``surotor/freqpick.py`` on the same tables: the codes counted in order, each once, and the answer, for bit 0 rejected with the code above nearer and with it farther, bit 0 accepted both ways, no bit accepted, every bit accepted, and the model's own table. The same test clears a pick halfway through its second count and requires the next pick to count from code 32 as if nothing had run. ``status_tb`` drives train_seq alone to LOCKED, through a restart to FAIL and back, and requires ``locked`` and ``failed`` to change only on a ref125 edge and to show, after every edge, the state that the register held through the cycle before. ``cdr_tb`` gives the filter each word one edge ahead of the controls, as the gearbox's pair arrives, and reads the state that the next edge loads.

The modules restructured for timing are compared with their earlier form, kept in ``tests/logic`` as plain reference models (``cdr_filter_reference``, ``rotator_decode_reference``, ``prbs_check_reference``, ``freq_pick_reference`` and ``gearbox_reference``). ``cdr_equiv_tb`` runs the CDR filter and its decoder beside the reference filter and decoder, which read the pair through a register as the gearbox's word register does, and compares the code, the integral, the lock, ``inj`` and the phase before every clk125 edge. It steps through every CDR_GAIN setting with CTRL.cdr_slow on and off, two cycles each in a scrambled order (524288 cycles), from seed 1: words come in stretches of random, biased and transition-free data, ``run`` drops now and then, and either reset is asserted for a cycle about once in 10000 cycles. The bench prints how often the comparison met a slew step, a held word, a saturated integral, the lock and a reset, and the test requires each of them and no mismatch. ``tests/logic/equivalence.tcl`` proves the PRBS checker, which is compared behind a register that stands for the gearbox's word register, freq_pick and the gearbox equal to their references in Yosys: ``equiv_make``, ``equiv_simple`` and ``equiv_induct -seq 2`` show that no signal of the same name diverges once all have agreed for two cycles, ``equiv_status -assert`` fails on any that is unproven, and a SAT run checks every such signal over the four cycles after a reset from any state. The CDR stage is simulated rather than proven (note cdr_filter-equivalence). The planted detector fault must fail the CDR comparison, and one changed line in each of the other three modules must fail its proof.

The logic bench, ``benches/logic.py``, builds ``lane_ctrl`` with the real-number lane model under Verilator (``--timing``, 1 ps with 1 fs precision) and runs each case from reset with the transmitter 200 ppm fast (200 ppm slow in tx_slow), fixed seeds, and the model's noise and jitter on. Every case prints its checks, and the bench prints ``failures``, ``cases`` (the number of cases run), the reset test's ``unknown_outputs``, and from the prbs7 case ``train_us`` and ``turn_gain``. The bench gives every case the code and the number of counts that ``surotor/freqpick.py`` finds on the case's ring table (``+pick_code``, ``+pick_windows``). A case run by hand takes ``+trace=FILE`` for one line of the data side a clk125 cycle, and ``+cdr_slow=1`` or ``+cdr_gain=HEX`` to write CTRL.cdr_slow or CDR_GAIN before reset is released.

A check never takes a register field as its own evidence. The bench keeps its own record of each training and compares every field with it:

.. list-table:: What the bench observes for itself
   :header-rows: 1

   * - Observation
     - How it is made
     - Compared with
   * - state sequence
     - every state seen on the sequencer's state bus, IDLE left out, with the ref125 edge that entered it
     - STATUS.state and cause (a cause must be the one that the state left for FAIL stands for), the planned end of the case
   * - time in a state, training time
     - ref125 cycles between the entry edges on the state bus, and model time from the release of ``rst_n`` or from the restart edge
     - TRAIN_TIME (cycles from the entry of PICK to the entry of LOCKED, exactly), the time-outs of the table above (a time-out ends its state after limit + 1 cycles), the 200 us of the specification
   * - counts
     - clk125 rising edges taken through two clk125 flops of its own behind freq_pick's ref125 window, and the window's length in ref125 cycles
     - LOCK_COUNT, TURN_COUNT and FREQ's pick count, exactly, windows of 1024 cycles
   * - pick
     - the code on ``band`` and ``fine`` at each count window's opening, and at ``pick_done``
     - ``surotor/freqpick.py`` on the case's ring table, FREQ's code
   * - trims at the limit
     - the fields of the ``trim`` port whose magnitude is 31
     - STATUS.cal_fail
   * - CDR tracking
     - the ring model's reading of ``inj`` every 0.5 us over the 20 us hold
     - 6.4 LSB/us a 200 ppm, with the sign of the offset, and CDR's integral (52.4 at one update a cycle)
   * - sent bits
     - the model's record of the bits that the far end sent
     - ``rx_data`` and ``rx_edge`` word for word

The model's faults are switched on by plusargs or by the bench during a case: ``+victim_stop_ui=N`` stops the far end's transmitter at 0 from bit N (``victim_stop_bit``, which dead_input sets after LOCKED), ``+aggressors=0`` turns both aggressors off, ``+injection_stuck_off=1`` makes the ring deaf to ``inj``, ``+injection_deaf_code=N`` makes it deaf at rotator code N only, ``+ring_stop_code=N`` stops the ring at frequency codes from N on (``ring_stop_code``, which cal_timeout sets to 0 in CAL), and ``+edge_from_data=1`` puts the data word on the edge word.

Three checks run in every case. Each watches signals of the RTL and counts the instants at which the property fails.

.. list-table:: Checks in every case
   :header-rows: 1

   * - Check
     - What it holds
   * - clk125_inputs_on_clk125_edges
     - every input of clk125 logic that comes from another domain (offset_cal's start, cdr_filter's run, slow and gains, the PRBS order, the pattern select, the ``rx_valid`` source and the counter's window) changes only at the time of a clk125 rising edge, or while its receiver is in reset
   * - ref125_inputs_on_ref125_edges
     - every level from clk125 or pclk into ref125 logic (the four status synchronisers of train_seq, ``restart``, OVERRIDE) changes only at a ref125 rising edge, and the clk125 counter has stood still for a whole ref125 cycle whenever ref125 reads it
   * - rx_valid_only_locked
     - ``rx_valid`` is never high while the sequencer is outside LOCKED, so never before STATUS reads LOCKED

An RTL simulation cannot show metastability or a glitch. The crossing checks hold the property that makes a crossing safe, that the level seen by the receiving logic is a flop of the receiving clock, and they failed on the logic of 3e630d9, whose ``offset_start`` and ``cdr_run`` changed on ref125 edges inside clk125 logic. They do not show that two flops give enough settling time at the corner, which is a matter of the flow's timing. The ``rx_valid`` check shows that ``rx_valid`` follows LOCKED and falls with a restart, but in zero-delay simulation a decode of the state never glitches, so it passed on the logic of 3e630d9 as well. ``status_tb`` shows the structure that rules the glitch out: ``locked`` and ``failed`` are register outputs that change once a cycle, one cycle after the state. It failed on the decode of 3e630d9, which changed in the same cycle as the state. Neither check looks at the synthesised netlist.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - What it holds
   * - prbs7
     - LOCKED through every state in order within 200 us with cause none, TRAIN_TIME equal to the cycles on the state bus, the pick equal to ``surotor/freqpick.py`` (code and number of counts), ``inj`` 0 in every pick count and nonzero in all three lock-check counts, LOCK_COUNT and TURN_COUNT equal to the edges counted by the bench in windows of 1024 cycles, TRACK_TRAIN equal to the clk125 and clktrack edges counted by the bench in the window of TRACK_COUNT, which opens and closes on the same ref125 edges for both rings, ``inj`` 0 during that count, static counts within 1024 +- 2, the turning count 3 to 5 above the count at code 0, no ``cal_fail`` and no trim at the limit, CDR_GAIN at its reset value, no PRBS error for 20 us after lock, the rotator following the transmitter at 6.4 LSB/us within 10 % and the integral within 30 % of 52.4
   * - prbs31
     - as prbs7 with PRBS31 sent and checked
   * - cal_fail
     - slicer E2 offset 40 trim steps: FAIL from CAL_RESULT after its 3 cycles with cause offset, and ``cal_fail`` = 0x40 alone, the one field of ``trim`` at the limit
   * - cal_sending
     - eight offsets within the trim range while the far end sends PRBS7: every trim within 1.5 steps of the value that cancels its offset, LOCKED
   * - ring_out
     - every ring frequency scaled to at most 0.8 of the reference: every bit accepted, so the pick at code 63 with FREQ's count equal to the bench's, FAIL from CHECK_ZERO with cause lock after the count and inside the 1500-cycle time-out, LOCK_COUNT equal to the bench's count and outside its window
   * - override_sweep
     - after LOCKED, the override switched on at code 37 from a running CDR whose code is neither 0 nor near 37, and switched off again, with ``inj`` showing only the mapping of the CDR's code or of 37 at every change, then swept 0 to 63 to 0 up and then down, ``inj`` equal to the mapping at every code, one unit moved to the next node at every step and at both wraps and the ring model reading the same code, then a restart that must land in LOCKED and be followed by a pick equal to the first and every state again up to LOCKED within 200 us of the restart edge
   * - silent
     - the far end's transmitter at 0 from its first bit and both aggressors off, so every word after calibration is zero (checked) and only the checker's rule for silent words keeps it from locking: never LOCKED, PRBS never locked and ERRORS 0, FAIL from CDR with cause cdr after its 7500-cycle time-out
   * - restart
     - one training to LOCKED, then a restart in LOCKED, in PICK one cycle after a count opened and in the middle of the last count, in the middle of the count of TRACK_COUNT, in INJECT, in the middle of the counts of CHECK_ZERO, CHECK_FOUR and CHECK_TURN, in SETTLE_FOUR, CAL_SETTLE, CAL, CAL_RESULT, CDR and PRBS (one cycle long), and in FAIL after a training with ``+injection_stuck_off`` set. Each restart must land on the planned ref125 edge in the planned state. 1.5 us after it every status read is cleared (STATUS in PICK with cause none, FREQ at code 32 with no pick count, LOCK_COUNT, TURN_COUNT, TRACK_TRAIN, ERRORS and CDR 0, TRAIN_TIME under 2 us), the next pick counts the same codes as the first training from code 32 with ``inj`` 0 (all of them and the same answer when the pick ran to its end), and the last training reaches LOCKED
   * - dead_input
     - the far end's transmitter stuck at 0 from 1 us after LOCKED: every data word zero, ERRORS up by at least half the bits received in 4 us, ``prbs_lock`` dropped
   * - stuck_off
     - the ring deaf to ``inj`` (``+injection_stuck_off=1``) and its table scaled so that the free ring runs 0.1 % fast at the code that the pick lands on: both static counts pass and equal the bench's, the turning count equal to the bench's and within one of the count at code 0, FAIL from CHECK_TURN with cause lock, never ``rx_valid``
   * - band_fail
     - the ring stops at every frequency code from the one that its pick would take, so each trial is accepted: the pick at code 63 with count 0 and no edge counted by the bench, FAIL from PICK with cause band
   * - cdr_fail
     - the edge word equal to the data word, so every vote is early: FAIL from CDR with cause cdr after its time-out, the integral at -511
   * - four_fail
     - the ring deaf to ``inj`` at rotator code 4 alone, the free ring 0.3 % fast at the picked code: the count at code 0 within its window, the count at code 4 outside it, both equal to the bench's, FAIL from CHECK_FOUR with cause lock, TURN_COUNT 0
   * - cal_timeout
     - the ring stopped by the bench on the entry of CAL, so the search never ends: FAIL from CAL with cause offset after its 1250-cycle time-out, no ``cal_fail``
   * - tx_slow
     - as prbs7 with the transmitter 200 ppm slow, the rotator turning down at 6.4 LSB/us and the integral near -52.4
   * - rx_words
     - PRBS31 sent and checked, and after LOCKED, 256 words of ``rx_data`` equal to the sent bits (``rx_data[0]`` the earliest), then CTRL.pattern set and CTRL.prbs31 cleared, so that the generator restarts from the PRBS7 seed, and 257 words equal to PRBS7 from that seed, and over both ``rx_edge`` equal to the sent bits wherever the two bits around it are equal and late at 25 to 75 % of the crossings, ``rx_valid`` held. The far end sends PRBS31 because the generator's PRBS7 matches a received PRBS7 stream at some alignment
   * - track_ramp
     - trained at -40 C with the tracker enabled, then -40 to 125 C in 2 ms and back in 2 ms, in steps of 1 us, and 20 us held: no PRBS error, ``prbs_lock`` and ``rx_valid`` held, the model's ring and the sequencer locked at every clk125 edge, every step of one code with the rotator correction on the same clk125 edge (below), steps at least a window apart, every estimate equal to the bench's own (clktrack edges counted in the window less the bench's reference from its training counts) and every decision equal to the bench's rule, TRACK_STATUS equal to the ring's code and the steps seen, the code at the end within one of the code nearest the reference at -40 C, and the largest true residual, from the table, the drift and the code and temperature that the bench drove, within 0.94 %
   * - track_step
     - trained at the table's temperature, then 40 C up in 40 us and back in 40 us, which asks for a step in most windows: at least 4 steps, each of one code with the CDR's phase moved on that clk125 edge by exactly its own update plus TRACK.shift (negated for a step down) and on every other edge by its own update alone, the model's rotator code equal to the phase's code at every edge, steps at least a window (1072 ref125 cycles) apart, estimates and decisions as in track_ramp, TRACK_STATUS, no PRBS error
   * - track_restart
     - a ramp of 20 C in 20 us with the tracker enabled, then a restart: 1.5 us after it TRACK_STATUS and TRACK_TRAIN 0, the tracker not tracking and the rings on the pick's code 32, then LOCKED again with TRACK_TRAIN equal to the bench's counts and the tracker tracking the ring's code with at most one step 20 us after LOCKED

Each check that compares a field with the bench's own record, and each check of the cases band_fail, cdr_fail, four_fail, cal_timeout, tx_slow and rx_words, was made to fail at least once on a deliberate test bug in ``tests/faults`` (``logic_*.patch``, each beginning with lines that say so), applied to a copy of the project and run by ``benches/logic.py`` with the cases named. Patches that fail different checks shared a copy: the zero rule, the pick wrap and the integral in one, TRAIN_TIME and the long window in one, and band_count_unchecked, count_four_unchecked and the two cause patches in one. The other patches ran on copies of their own. Each failed check below belongs to the patch of its row. The runs were made on the logic of 2898d95 with the bench of this section, at seed 1.

.. list-table:: Checks failed on the deliberate test bugs
   :header-rows: 1

   * - Patch
     - Fault
     - Cases run
     - Checks failed
   * - logic_restart_ignored_in_locked
     - a restart in LOCKED does nothing
     - override_sweep, restart
     - override_sweep: restart_relocks. restart: 50 of 58, from cleared_after_locked on (restart_in_locked passes, because the restart reaches the sequencer on its planned edge and is ignored there)
   * - logic_restart_keeps_pick
     - a restart does not clear the pick (the fault of design review DR26)
     - restart
     - 40 of 58, from cleared_after_pick_count_start (FREQ 0x28) and fresh_pick_2 (counted 44, 46, 45) on
   * - logic_prbs_zero_rule_removed
     - the checker accepts silent words
     - silent, dead_input
     - silent: no_prbs_lock alone. dead_input: errors_rise (2 errors in 4 us), prbs_lock_lost
   * - logic_pick_wraps_at_top
     - a pick that accepts code 63 moves on to code 0
     - ring_out, band_fail
     - ring_out: pick_at_limit (code 0), pick_routine. band_fail: pick_without_edges, pick_routine
   * - logic_integral_not_negative
     - the integral stops at 0 on its way down
     - prbs7, tx_slow
     - tx_slow: cdr_follows_transmitter (integral 0 against -52.4). prbs7: none
   * - logic_rx_outputs_swapped
     - ``rx_data`` from the generator without CTRL.pattern and from the slicers with it, ``rx_edge`` from the data word
     - rx_words
     - rx_data_sent, rx_data_pattern, rx_edge_sent (0 of 4232 crossings late)
   * - logic_train_time_skips_idle
     - TRAIN_TIME one cycle short
     - prbs7
     - time_register (7368 against 7369, with the next patch applied as well)
   * - logic_check_window_long
     - lock-check windows of 1025 cycles, counts 1025 within 1024 +- 2
     - prbs7, ring_out, four_fail, stuck_off
     - prbs7: lock_counts, lock_turn. ring_out: within_timeout. four_fail: count_four_fails. stuck_off: none
   * - logic_training_waits_long
     - INJECT, SETTLE_FOUR and CAL_SETTLE stretched, LOCKED at 235 us
     - prbs7
     - within_limit alone (234.97 us)
   * - logic_cal_fail_never
     - no ``cal_fail`` bit is ever set
     - cal_fail, and prbs7 by hand with E2's offset at 40 steps
     - cal_fail: failed (LOCKED), cause_offset, failed_in_calibration, never_valid, cal_fail_slicer (0 against the trim at the limit). prbs7: no_cal_fail alone
   * - logic_band_count_unchecked
     - a pick with count 0 is taken
     - band_fail
     - failed (FAIL from CHECK_ZERO), cause_band, lock_check_injected
   * - logic_count_four_unchecked
     - the count at code 4 is never compared
     - four_fail
     - failed (LOCKED), cause_lock, never_valid, count_four_fails, lock_check_injected
   * - logic_cal_timeout_cause_cdr
     - a calibration time-out gives cause cdr
     - cal_timeout
     - cause_offset
   * - logic_cdr_timeout_cause_prbs
     - a CDR time-out gives cause prbs
     - cdr_fail, silent
     - cdr_fail: cause_cdr. silent: cause_cdr
   * - logic_track_shift_late
     - the rotator correction crosses on a synchroniser of its own and lands two clk125 cycles after the step (design review DR36)
     - track_step
     - step_and_shift_one_edge alone (12 phase updates wrong in 6 steps, the first moving 339 where 339 - 1197 was wanted)
   * - logic_track_window_twice
     - once a step has landed, the tracker decides again on the same window's count
     - track_step
     - one_step_a_window (steps 0.040 us apart), error_free, prbs_lock_held
   * - logic_track_steps_uncounted
     - TRACK_STATUS never counts a step
     - track_step
     - track_status alone (0 steps against 6 seen)
   * - logic_track_train_window_early
     - the tracking ring's training window opens a ref125 cycle before the main ring's
     - prbs7
     - track_train_counts alone (2 cycles misaligned, both counts 1027)
   * - logic_track_restart_ignored
     - a restart does not clear the tracker
     - restart, track_restart
     - restart: cleared_after for all 15 restarts (TRACK_TRAIN 0x04030403). track_restart: tracker_cleared (ring at code 0 under the pick), tracks_again, and the second training's locked, cause_none, within_limit, time_register, lock_counts and lock_turn (FAIL from CHECK_ZERO)
   * - logic_track_count_injected
     - injection turns on at rotator code 0 as TRACK_COUNT begins
     - prbs7
     - pick_inj_zero alone (1026 clk125 cycles injected during the training count)
   * - logic_track_estimate_sign
     - the estimate's sign swapped, so the code steps the wrong way
     - track_step, track_ramp
     - track_step: estimates_counted, error_free, prbs_lock_held. track_ramp: estimates_counted (465 of 467 apart), error_free (2800291 errors), never_unlocked (335099 edges), code_follows (code 0 at the end), residual_bound (34.8 %)

The checks that passed on these patches where nothing was expected to fail (prbs7 on the integral patch, stuck_off on the long window, whose free ring counts 1026 in 1025 cycles) are listed to show what each patch leaves alone.

The seven ``logic_track_*`` patches each ran on a copy of their own with the cases named, at seed 1, with the tracker's limit at 6 counts and the tracking ring 2 % fast in track_step and track_restart. Six ran on the logic with frequency tracking before cdr_filter's three integral sums were moved onto ``add_three`` for timing (note cdr_filter-shift-sums), which changes no cycle of the filter, and logic_track_count_injected ran after it. Every check that the tracker added fails on at least one of them.

Results
-------

Every figure below is from the model with the real logic, with ``tests/cases/model_tt.params`` (tt_1v20_27c) and the model's noise and jitter on. No transistor or gate-level run is involved. The logic bench's figures come from a run of ``python3 benches/logic.py`` on the logic with frequency tracking with the bench's nineteen cases, at seed 1 (failures 0, cases 19, ``train_us`` 67.558). It was not run through ``signoff sim``.

.. list-table:: Logic bench
   :header-rows: 1

   * - Case
     - Checks
     - Failed
     - Ends in
   * - prbs7
     - 19
     - 0
     - LOCKED at 67.6 us (8443 cycles from PICK), turning count 4 above the count at code 0, rotator at 6.45 LSB/us, integral 50, TRACK_TRAIN 1027 and 1027
   * - prbs31
     - 19
     - 0
     - LOCKED at 67.6 us, integral 52
   * - cal_fail
     - 11
     - 0
     - FAIL from CAL_RESULT, cause offset, ``cal_fail`` 0x40, at 65.5 us
   * - cal_sending
     - 21
     - 0
     - LOCKED, every trim within 0.7 steps of its target
   * - ring_out
     - 11
     - 0
     - pick at code 63 with 410 edges, FAIL from CHECK_ZERO, cause lock, count 819, 1077 cycles after the check began
   * - override_sweep
     - 17
     - 0
     - override from CDR code 19 to 37 and back with no other value of ``inj``, 65 codes each way as mapped, restart in LOCKED and LOCKED again 67.5 us after it
   * - silent
     - 13
     - 0
     - FAIL from CDR, cause cdr, 7501 cycles after CDR began, at 125.5 us, no PRBS lock
   * - restart
     - 61
     - 0
     - 15 restarts, each on its planned edge, every status cleared after each, every next pick counting codes 32, 48, 40, 44, 46 and 45 and settling on 45 as from reset, LOCKED 67.5 us after the last
   * - dead_input
     - 13
     - 0
     - 7856 errors in 4 us of a dead input, ``prbs_lock`` dropped
   * - stuck_off
     - 11
     - 0
     - FAIL from CHECK_TURN, cause lock, at 64.1 us, static counts 1025 and 1025, turning count 1025
   * - band_fail
     - 10
     - 0
     - pick 32, 48, 56, 60, 62, 63 at code 63 with count 0, FAIL from PICK, cause band, at 27.1 us
   * - cdr_fail
     - 11
     - 0
     - FAIL from CDR, cause cdr, 7501 cycles after CDR began, integral -511
   * - four_fail
     - 10
     - 0
     - counts 1024 at code 0 and 1027 at code 4, FAIL from CHECK_FOUR, cause lock, at 55.5 us
   * - cal_timeout
     - 11
     - 0
     - FAIL from CAL, cause offset, 1251 cycles after CAL began, at 74.6 us
   * - tx_slow
     - 19
     - 0
     - LOCKED at 67.6 us, rotator at -6.40 LSB/us, integral -51
   * - rx_words
     - 14
     - 0
     - 256 words as sent, 78 bits behind the transmitter, 257 words of the generator's PRBS7, 4344 edges between equal bits as sent, 2111 of 4232 at crossings late
   * - track_ramp
     - 19
     - 0
     - trained at -40 C (LOCKED at 67.6 us), 28 steps over -40 to 125 C and back in 4 ms, steps at least 120.4 us apart, 467 windows, largest estimate 8 counts (0.781 %), largest true residual 0.861 %, no PRBS error, code 39 at the end
   * - track_step
     - 18
     - 0
     - tracking ring 2 % fast (TRACK_TRAIN 1027 and 1047), 6 steps in 80 us, the closest 8.638 us apart, each with the rotator's correction on its own clk125 edge, 11 windows
   * - track_restart
     - 20
     - 0
     - one step before the restart, TRACK_STATUS and TRACK_TRAIN 0 and the rings on code 32 after it, LOCKED again at 47 C on code 46

The reset test reads ``unknown_outputs = 0``. The bench with the tracking cases and that of ed750fd ran side by side on one machine, each pinned to a core of its own. The new bench took 244.2 CPU seconds (Verilator's own figures: 172.6 s for the nineteen cases, of which track_ramp 113.9 s for 4.1 ms of model time, and 49.1 s for the sixteen cases of before, whose training is 8.6 us longer), against 108.4 CPU seconds for the bench of ed750fd (41.8 s for its sixteen cases), a ratio of 2.25, and the compiler most of the rest.

The steps below are the times between the entries of the states on the state bus in the prbs7 case of the same run.

.. list-table:: Training time in the prbs7 case
   :header-rows: 1

   * - Step
     - Model time (us)
   * - frequency pick, six counts
     - 27.1
   * - both rings counted for the tracker
     - 8.6
   * - injection on, settle
     - 2.0
   * - lock check, static at codes 0 and 4
     - 17.8
   * - lock check, code turning
     - 8.6
   * - offset calibration with its settling
     - 1.4
   * - CDR to lock
     - 2.1
   * - PRBS lock
     - 0.01
   * - total, reset released to LOCKED
     - 67.6

The PRBS checker runs from the end of the lock check, so it is locked by the time the CDR is. The shortest clk125 period seen in the prbs7 case was 7.75 ns (129.0 MHz), with the turning count's 0.39 % in it.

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

The 8/32 step gives the least dither but falls short of the 2.0e6 UI/s of proportional slew. Updating every second cycle tolerated more jitter at 10 MHz at the same step, because the loop then follows less of a jitter that it can only follow late, but 9/32 LSB every 16 ns tolerates no more than 0.5 UIpp at 1 MHz. The CDR locked 2.1 us after entering CDR at one update a cycle and 4.1 us at one every second cycle, in both cases the lock detector's two windows, and training took 54.8 us and 56.8 us at those rates, at 0 and at 200 ppm alike, with the first logic's lock check and pick (the turning count has since added 8.6 us and the pick lost its repeated count of 4.5 us). The only exception was the 2 LSB slew step after 10 votes, which locked up to 1.1 us later. The model's latency figures at the reset setting are 4.3 to 5.0 updates from the answer to the 4 LSB phase jumps (``loop_latency_updates``), which includes the votes that the fractional step needs to move the code, and 3.1 to 3.5 updates from the limit cycle's period (``limit_cycle_updates``).

The logic bench's trace of the prbs7 case (``+trace``, seed 1) gives the same picture at the reset setting. At 0 ppm the code spans 2 LSB in 19 of the 1 us windows from 2 us to 22 us after LOCKED and 3 LSB in one, and 3 LSB over the whole 20 us. At 200 ppm the code follows the ramp of 6.4 LSB/us and stays within 3.3 LSB peak to peak of it in every window, a figure that includes the 1 LSB by which a staircase departs from a straight line. Neither run made a PRBS error.

Implementation
--------------

``lane_ctrl`` is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts with the ihp-sg13g2 platform) by ``benches/flow.py``. The script runs the flow's own Makefile on the configuration in ``flow/``, with every output under its work folder (``build/flow`` for ``make flow``, the bench's folder under ``signoff``), times the routed design at the kit's slow and fast Liberty corners and prints the figures of the rows logic_period, setup_slack, hold_slack and route_violations. Synthesis reads ``rtl/files.f`` as it stands. The flow's own ``make lvs`` fails as installed, so it is left out and the routed logic has no LVS run.

.. list-table:: Flow settings (``flow/config.mk``)
   :header-rows: 1

   * - Setting
     - Value
   * - synthesis
     - ``read_slang``, flattened, ABC's speed script at the first clock's period (6.4 ns) with the typical Liberty
   * - corners repaired
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) together, setup and hold margins of 0.05 ns
   * - floorplan
     - core utilisation 45 %, placement density 0.60
   * - clock tree
     - clusters of at most 8 sinks, buffers every 100 um, since the Liberty's fanout limit of 8 holds on clocks too
   * - repair after the tree
     - ``flow/post_cts.tcl`` in place of the stock step, because clk125_free can be created only once the tree is built
   * - routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid
   * - global routing
     - capacity reduced by 70 % on Metal2 and Metal3 and by 20 % on Metal4 and Metal5, so that long nets leave the pin-access layers
   * - fill
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decap cells
   * - threads
     - one up to global routing, two for detailed routing

The constraints are in ``flow/constraint.sdc``. clk125 rises after every second rising edge of clk250 through one div2, 207 to 415 ps later at the crossed corners (``clk125_delay_ps``), which the constraints take as 0.2 to 0.45 ns: the clk125 waveforms start at the middle of that range, and the remaining 0.125 ns is inter-clock uncertainty between clk125 and clk250 on top of the ring clocks' own. The ring clocks' setup uncertainty of 0.05 ns covers the 31 ps by which a rotator step can shorten a cycle. Every cell and net is derated by 5 % (``set_timing_derate -early 0.95 -late 1.05``).

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Port
     - Period (ns)
     - First rising edge (ns)
     - Registers
   * - clk125
     - clk125
     - 6.4
     - 0.325
     - every clk125 register, for the locked ring (8 ns)
   * - clk125_free
     - clk125
     - 5.0
     - 0.325
     - the clk125 registers that run while the ring is free, from the clock tree on
   * - clk250
     - clk250
     - 3.2
     - 0
     - gearbox input, half of clk125
   * - ref125
     - ref125
     - 6.4
     - 0
     - sequencer, frequency pick, tracker, override decoder
   * - clktrack
     - clktrack
     - 5.0
     - 0
     - tracking ring counter, which runs on every trial code of the pick as the clk125 counter does
   * - pclk
     - pclk
     - 10.0
     - 0
     - APB registers

The registers that run while the ring is free are those that no sequencer-gated reset synchroniser holds. A reset synchroniser is gated when its asynchronous input comes from a register (``data_run``, ``inj_enable``), and a register is held when its reset pin is driven from such a synchroniser. clk125_free stops at the clock pins of the held registers, so the counter, its window synchroniser, the APB controls on clk125 and the source side of the data-status bundle are timed at 5 ns, and the data side and the decoder at 6.4 ns. The synchronisers are found by module name in the elaborated design, so the constraints name no register of any other module.

.. list-table:: Ports
   :header-rows: 1

   * - Ports
     - Clock
     - Delay outside the block (ns)
     - Reason
   * - data_word, edge_word
     - clk250
     - 0.1 to 0.4 in
     - the demultiplexer's outputs change 150 to 300 ps after clk250 (``word_delay_ps``)
   * - psel, penable, pwrite, paddr, pwdata
     - pclk
     - 0.2 to 3.0 in
     - APB master's registers, 30 % of the period
   * - prdata, pready, pslverr
     - pclk
     - 0 to 3.0 out
     - APB master's registers, 30 % of the period
   * - rx_data, rx_edge, rx_valid
     - clk125
     - 0 to 1.5 out
     - the core's registers on clk125
   * - band, fine, inj, trim, cal
     - clk125 and ref125
     - 0 to 1.0 out
     - static controls of the rings, the injectors and the slicers, wired to the analog blocks
   * - rst_n, presetn
     - none
     -
     - asynchronous, into reset synchronisers only

Every input is driven by ``sg13g2_buf_4`` and every output loads 10 fF. The input delays count from the clock at the port, which also clocks the demultiplexer and the APB master, so the lane's own clock tree delay comes on top and is repaired as hold.

.. list-table:: Exceptions
   :header-rows: 1

   * - Paths
     - Exception
     - Reason
   * - between the groups {ref125}, {pclk}, {clktrack} and {clk125, clk125_free, clk250}
     - ``set_max_delay -ignore_clock_latency`` of the capturing clock's period, ``set_false_path -hold``
     - asynchronous groups that keep a bound; ``set_clock_groups`` would drop every bound between them (note flow-clock-groups)
   * - into a ``sync_bundle``'s registers from another group
     - ``set_max_delay -ignore_clock_latency`` of one destination period
     - the held word is taken two destination edges after the request toggles
   * - into the first stage of a ``sync_bit`` from another group
     - ``set_false_path``
     - may go metastable, settles in the second stage's cycle
   * - to and through the reset pins of a ``reset_sync``
     - ``set_false_path``
     - reset is asserted asynchronously and released through the synchroniser's two flops
   * - clk250 to clk125
     - ``set_multicycle_path -setup -start 2``, ``-hold -start 1``
     - a gearbox pair is loaded on the clk250 edge between two clk125 edges, so it has a whole clk250 cycle
   * - between clk125 and clk125_free, and between clk250 and clk125_free
     - ``set_false_path``
     - one clock timed at two periods, and the clk250 side is held while the ring runs free
   * - clk125_free at the held registers' clock pins
     - ``set_sense -stop_propagation``
     - held in reset while the ring runs free

``flow/timing.tcl`` times the routed design one Liberty corner a session, so that no clock latency mixes two corners. It loads ``6_final.odb``, reads the constraints and the flow's extracted parasitics (``6_final.spef``, OpenRCX with the platform's rules), propagates the clocks and reports the worst setup and hold slack over every check, recovery and removal included. ``setup_slack`` and ``hold_slack`` are the worse of the two corners. ``period_ns`` is clk125's period plus the magnitude of clk125's worst negative setup slack at the worse corner, the period at which the word clock's worst path would just meet, and it equals 6.4 ns when that path meets. ``violations`` is the detailed router's count after its last iteration in its last run (the flow routes again after repairing antennas). The script's parsing is tested in ``tests/test_flow_bench.py`` on the excerpts in ``tests/cases/flow``.

.. list-table:: Routed logic, from ``python3 benches/flow.py`` with ``SIGNOFF_DIR`` set to a folder of its own (gate level, routed, extracted parasitics, the RTL with frequency tracking)
   :header-rows: 1

   * - Quantity
     - Value
   * - standard cells, fillers left out
     - 10155 (7564 before the tracker)
   * - cell area
     - 181707 um2 (135111 um2 before the tracker)
   * - utilisation of the core
     - 50 %
   * - detailed-route violations
     - 0
   * - CPU time of the bench
     - 17.0 minutes (14.5 minutes before the tracker, in a run that was not side by side)

.. list-table:: Slack of the routed logic (ns), 5 % derate
   :header-rows: 1

   * - Check
     - Slow corner (1.08 V, 125 C)
     - Fast corner (1.32 V, -40 C)
   * - worst setup, every clock
     - 0.586
     - 2.100
   * - worst setup, clk125 at 6.4 ns
     - 0.684
     - 2.911
   * - worst setup, clk125_free at 5 ns (172 registers)
     - 1.864
     - 3.659
   * - worst setup, clk250 at 3.2 ns
     - 1.31
     - 2.10
   * - worst setup, ref125 at 6.4 ns
     - 1.43
     - 4.25
   * - worst setup, clktrack at 5 ns
     - 2.26
     - 3.84
   * - worst setup, pclk at 10 ns
     - 0.59
     - 2.60
   * - worst hold, every clock
     - 0.064
     - 0.054

The bench prints ``period_ns = 6.4000``, ``setup_slack_ns = 0.5857``, ``hold_slack_ns = 0.0535`` and ``violations = 0``, so the rows logic_period, setup_slack, hold_slack and route_violations are met in this run. The worst path of all is on pclk, from ``paddr`` through the read multiplexer, which now selects among three more registers, to ``prdata[23]``, and the worst ref125 path ends at the tracker's step count. The worst clk125 path runs through an outcome's adder to ``loop_filter.phase`` and, 0.01 ns behind it, through its decode to ``decoder.inj``. The tracker's direction, read by clk125 once its request has passed two flops, reaches ``loop_filter.integral_term`` with 1.22 ns to spare at the slow corner under the bound of one period between groups. The per-clock slacks come from the two corners' reports in the bench's folder. The run was made with TRACK's reset limit at 8 counts, since changed to 6, which changes the reset values of three registers and no path. The logic of eed7a3b, in the run ``signoff sim signoff/lane.toml flow --corner tt_1v20_27c``, missed clk125 by 3.749 ns at the slow corner on its CDR stage of about 55 cells (9.8 ns), which the flow's repairs moved by under 1 ns (note flow-clk125-period). The stage was restructured without a further register (note cdr_filter-timing). The eed7a3b run cost 25.2 CPU minutes, more than a run in every sign-off should (note flow-cpu-time).
