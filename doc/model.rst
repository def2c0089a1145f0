Lane model
==========

The lane model is a real-number SystemVerilog model of ``spice/lane.sp`` without its supplies, one module a block, in ``model/``. It runs under Verilator with ``--timing`` and surrounds the real logic: ``lane_ctrl`` drives its frequency code, injection, trims and ``cal``, and it returns the data and edge words with clk250, clk125 and ref125. Training, jitter tolerance and the 200 ppm cases run on it, and the codes that the logic finds on it are the codes that the transistor lane runs with. Its parameters come from block simulations at the corner being judged, and every rate that it gives is an estimate, with the noise and jitter listed under Estimates.

The model is event driven. Each rising edge of a ring clock makes its slicer evaluate the channel at that instant, so the front end costs a few hundred multiplications a decision and no time steps. A run of 200 us of model time with the logic takes about 5 CPU seconds.

Times
-----

The model keeps the transistor benches' times exactly, so that a code found on it lands on the same sampling instant on transistors.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - UI
     - 500 ps
   * - reference period, LSB
     - 2000 ps, 31.25 ps
   * - bit k of every transmitter starts at
     - TX_START + k UI, TX_START = 1 ns
   * - reference's differential voltage rises through zero at
     - REF_START + k x 2 ns, REF_START = 0.4 ns
   * - phase of clock m (ck0..ck7)
     - rising mid-rail crossing of its cml2cmos output after a reference crossing, modulo 2000 ps
   * - slicer sampling instant
     - clock edge plus the aperture (``slicer_aperture_ps``)

Ports
-----

.. list-table:: lane_model ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - band[1:0], fine[3:0]
     - in
     - frequency code f = 16 band + fine, 0 slowest
   * - inj[31:0]
     - in
     - injector counts, inj[4m+3:4m] for node m; all zero runs the ring free
   * - trim[47:0]
     - in
     - sign-magnitude trims, field k for D0..D3 (k = 0..3) and E0..E3 (k = 4..7)
   * - cal
     - in
     - data removed from the slicer inputs as calsteer does
   * - temperature_c
     - in (real)
     - die temperature in degrees C, which moves both rings' free-running frequencies
   * - data_word[7:0], edge_word[7:0]
     - out
     - words on clk250, data_word[0] the earliest bit, edge_word[i] between data bits i and i + 1
   * - clk250, clk125, ref125
     - out
     - ck5 divided by two, clk250 divided by two, the reference divided by four
   * - clktrack
     - out
     - the tracking ring divided by four

Blocks
------

.. list-table::
   :header-rows: 1

   * - File
     - Block
   * - ``lane_model_pkg.sv``
     - times, parameter file, plusargs, random streams, PRBS as ``channel/sources.py`` sends it
   * - ``channel.sv``
     - transmitters and the front end's pulse responses for the victim and both aggressors
   * - ``ctle.sv``
     - front-end output offset and ``cal``
   * - ``slicer.sv``
     - one StrongARM with offset, trim and noise, eight instances
   * - ``ring.sv``
     - ring, rotator and cml2cmos buffers: eight clocks from the frequency code and inj
   * - ``demux.sv``
     - retime and both demux4to8
   * - ``dividers.sv``
     - the two div2 and refdiv
   * - ``lane_model.sv``
     - the lane, with the reference
   * - ``lane_open.sv``, ``lane_closed.sv``
     - benches at fixed codes, and around ``lane_ctrl``

Channel and front end
~~~~~~~~~~~~~~~~~~~~~

Each transmitter sends symbols a_k = +1 or -1 (0 while silent or switched off) from bit boundaries t_k. The front end's response h(tau) to one symbol, from the transmitter's bit boundary to the slicer inputs, is tabled every ``response_step_ps`` for the victim and for each aggressor, and the voltage at the slicers is

.. math::

   v(t) = \sum_k a_k\, h(t - t_k)

over the bits whose response has not ended, as the characterisation fitted it. Values between table points are interpolated linearly. The victim, the near-end and the far-end aggressor each add their own sum, and the aggressors share the victim's bit boundaries, as the transistor bench sends them. Each bit is shifted whole by the offset and the jitter, so the change of its width is left out: at most 0.8 ps for 1 UIpp at 1 MHz and 7.9 ps at 10 MHz.

The boundaries are

.. math::

   t_k = TX\_START + k\,\frac{UI}{1 + 10^{-6} p} + \frac{A}{2}\,UI \sin\!\big(2\pi f (k - k_0) \tfrac{UI}{1 + 10^{-6} p}\big)

with p the transmitter's offset in ppm, A the sinusoidal jitter in UIpp, f its frequency, and the sine applied from bit k_0 on.

The CTLE is folded into these responses. They are fitted to the transistor front end (term, CTLE1 with calsteer, CTLE2 and the slicers' input load) through the channel, so they hold both stages' gain, peaking and loading at the corner, and a separate CTLE filter would need the response at the pads with CTLE1's own loading taken out. ``ctle.sv`` adds the front end's output offset and, with ``cal`` asserted, keeps the fraction ``cal_gain`` of the data, as calsteer leaves it.

Slicer
~~~~~~

Slicer k decides

.. math::

   q = \big(v + n > \theta_k + t_k\,\Delta\big)

with v the CTLE's output at its sampling instant, theta_k its threshold at trim zero, t_k = +M or -M the signed trim and Delta the trim step. Positive t raises the threshold. The noise n is drawn for each decision with sigma equal to the root sum of squares of ``frontend_noise_mv_rms`` and ``slicer_noise_mv_rms``. Each decision is available to the demultiplexer at once, since retime absorbs the clock-to-q.

Ring and rotator
~~~~~~~~~~~~~~~~

With every injector off the ring runs free at ``ring_free_mhz`` of its frequency code, its clocks one eighth of its period apart. With injection on, a code c decoded from inj, and the free-running frequency within ``ring_lock_range_pct`` of 500 MHz, the ring is locked: clock m moves towards

.. math::

   p_m(c) = T_m(c) - S \cdot 100\,\frac{f_{free}(f) - f_{free}(f_T)}{500\ \text{MHz}}

where T_m(c) is the measured phase table, f_T the frequency code at which it was measured and S the lock-phase shift ``ring_shift_ps_per_pct`` for a ring one percent slower. The common phase slews at the lock range (Adler's limit, a fraction of a period each period) while its error exceeds the lock range times the time constant, and then settles as

.. math::

   e(t) = e_0\, e^{-t / \tau}

with tau = ``ring_settle_ps``. The spacing between clocks settles with the same tau. Injection outside the lock range leaves the ring free. The edges of a whole cycle are placed at each ck0 edge and solved against the reference grid, and each edge then gets its own gaussian jitter of ``ring_jitter_ps_rms``.

Temperature and the tracking ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both rings' free-running frequencies follow the temperature input as

.. math::

   f_{free}(f, T) = f_{table}(f)\,\bigl(1 + D\,(T - T_0)\bigr)

with f_table from ``ring_free_mhz``, D = ``ring_drift_pct_per_c`` and T_0 = ``ring_table_c``, the temperature at which the table was made. The ring uses f_free(f, T) wherever it used the table, in the free-running period, in the lock range and in the lock phase above, so a locked ring's phase moves with its residual by ``ring_shift_ps_per_pct`` and the ring falls free once the residual leaves the lock range. Each change of the input is taken like a change of the code. The benches start the input at T_0 and a case may ramp it.

``track_ring`` is the tracking ring, a free-running copy on the same code at ``track_offset_pct`` from the main ring, ``clktrack`` being its frequency divided by four. It has no jitter and no injection, and a new code or temperature takes effect at its next edge.

Demultiplexer and dividers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Decisions are grouped into 2 ns words in the order D0 E0 D1 E1 D2 E2 D3 E3, each stamped with the time of its D0 decision. At each rising edge of clk250 the lower half of the outputs is the word whose D0 was decided between ``word_latency_ps`` minus and plus 1 ns before the edge, and the upper half the word after it. The outputs change ``word_delay_ps`` after the edge. clk250 toggles ``clk250_delay_ps`` after each rising edge of ck5, clk125 ``clk125_delay_ps`` after each rising edge of clk250, and ref125 advances a two-bit Johnson counter ``ref125_delay_ps`` after each rising reference crossing. No divider has a reset, so each starts in a state drawn from the seed.

Assertions
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Guarantee checked
   * - package
     - every key is present once with the number of values it needs, every value is a number
   * - channel
     - responses finite and longer than four bits, the victim has a positive main cursor, bit boundaries rise, no response outlasts the bits kept
   * - ctle
     - ``cal_gain`` below 0.1, slicer input within ``frontend_limit_mv``
   * - slicer
     - without noise, the decision is the sign of the input against the trimmed threshold
   * - ring
     - phase table inside 0..2000 ps, every clock within 125 ps of its place, each code moves every clock earlier by under 3 LSB, 64 codes turn one period (design review DR1), inj zero or one valid code, clocks in order every cycle, a locked ck0 period within 6 LSB of 2 ns
   * - demux
     - every 2 ns word holds all eight decisions
   * - dividers
     - each delay non-negative and shorter than its input clock's period

Parameter file
--------------

The file holds one ``key = values`` line a key, with ``#`` comments. ``surotor/lanemodel.py`` writes and reads it (``write_params``, ``read_params``), and the model bench (``benches/lane.py model``, through ``surotor/laneparams.py``) generates it from simulations at the corner, naming its sources on its first line. ``tests/cases/model_tt.params`` is that file at tt, copied by ``make model_params``, and the logic bench runs on it.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Meaning
     - Source
   * - response_step_ps
     - 1
     - spacing of the response tables
     - 10 ps
   * - victim_mv, near_mv, far_mv
     - table
     - response to one symbol, mV, from the bit boundary at 0 ps
     - ``surotor/frontchar.py``: least-squares fit on a 360-bit PRBS run of the transistor front end through the channel, the transmitters B sources
   * - frontend_offset_mv
     - 1
     - offset at the slicer inputs
     - constant of the same fit
   * - frontend_noise_mv_rms
     - 1
     - front end's output noise, channel and source resistors included
     - ngspice noise analysis, 1 MHz to 20 GHz, in ``frontchar.py``
   * - frontend_limit_mv
     - 1
     - largest slicer input the model may produce
     - 1.5 times the largest magnitude of the fitted run
   * - cal_gain
     - 1
     - data left at the slicers with ``cal`` asserted, as a fraction
     - peak-to-peak ratio of an 80-bit run with ``cal`` asserted to the normal run
   * - slicer_aperture_ps
     - 1
     - sampling instant after the clock's mid-rail crossing
     - 20 ps, as the lane bench samples
   * - slicer_offset_mv
     - 8
     - threshold at trim zero, D0..D3, E0..E3
     - ``surotor/slicerchar.py`` at CTLE2's output common mode, the same for all eight
   * - slicer_trim_step_mv
     - 1
     - trim step
     - ``surotor/slicerchar.py``: thresholds at trims -31 and +31, each searched by twelve halvings of +-130 mV in one ngspice run
   * - slicer_noise_mv_rms
     - 1
     - slicer's input-referred noise
     - stated, 1.0 mV
   * - ring_free_mhz
     - 64
     - free-running frequency of each frequency code, every injector off
     - a quadratic in the bank's units through five codes stepped in one transient with the reference held still, scaled by the pull that the reference running gives at the picked code
   * - ring_phase_ps
     - 512
     - phase of ck0..ck7 at each rotator code, code-major
     - what each clock reads at the third reference edge after a one-code step when the rotator steps up one code every 8 ns, 3 to 10 ps short of its settled phase: one transient holds each code 6 ns, and each clock's crossings after the first two edges are carried to the third with a first-order approach whose time constant is fitted to codes 0, 4 and 63, held 16 ns
   * - ring_phase_code
     - 1
     - frequency code of that sweep
     - the pick of ``surotor/freqpick.py`` on ``ring_free_mhz``, or without a fine bank the measured band code nearest 500 MHz
   * - ring_lock_range_pct
     - 1
     - half-width of the lock range
     - Adler's estimate of ``model/budget.py`` at the weakest code
   * - ring_settle_ps
     - 1
     - time constant of the phase after a code change
     - ``settle_constant`` of ``surotor/ringchar.py`` on the one-code steps into codes 0 and 4, the longer
   * - ring_shift_ps_per_pct
     - 1
     - later lock phase for a ring one percent slower
     - phase change for a step of the frequency code while locked at rotator code 63, over the two codes' free-running counts
   * - ring_jitter_ps_rms
     - 1
     - random jitter of every clock edge
     - stated, 1.5 ps
   * - ring_table_c
     - 1
     - temperature of the runs that made the ring's tables
     - the corner's temperature in the simulation header
   * - ring_drift_pct_per_c
     - 1
     - change of every free-running frequency per degree, percent
     - ``surotor/ringdrift.py``: code 40 counted free, with the reference held still, at the corner's temperature and at the far end of -40 to 125 C, the two runs side by side
   * - track_offset_pct
     - 1
     - tracking ring's free-running frequency above the main ring's on the same code, percent
     - stated, 0, until the tracking ring has a transistor level to count
   * - ring_spacing_mismatch_ps
     - 1
     - static phase error of each data clock from mismatch, of either sign, used by the horizontal eye and the jitter-tolerance estimate
     - ``clock_3sigma_ps`` of ``doc/ring_mismatch.txt``, the 3 sigma deviation of a clock in the 30-sample run of bench ring_mismatch at tt on the drawn ring (rotator lock-phase budget, section Phase spacing under mismatch)
   * - clk250_delay_ps, clk125_delay_ps, ref125_delay_ps
     - 1 each
     - divider delays
     - buffer and div2 on ck5, div2 on clk250, refdiv on the reference buffer: medians over the last 8 ns of a 20 ns run locked at rotator code 0 with the retiming and both demultiplexers
   * - word_latency_ps
     - 1
     - from a word's D0 decision to the clk250 edge that presents it as the lower half
     - 4 ns plus clk250's delay after ck0: retime catches a word on ck6 and ck2 and the demux holds it on ck0. The delay after ck0 is ``clk250_delay_ps`` plus ck5's lead over ck0 at rotator code 0 in ``ring_phase_ps``
   * - word_delay_ps
     - 1
     - demux outputs after clk250
     - taken equal to ``clk125_delay_ps``

Plusargs
--------

.. list-table:: lane_model
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +params=FILE
     - required
     - parameter file
   * - +prbs=7 or 31, +victim_seed=N
     - 7, 0x7F (0x7FFFFFFF for 31)
     - victim pattern and seed
   * - +near_seed=N, +far_seed=N
     - the bench's NEAR_SEED and FAR_SEED
     - aggressor PRBS31 seeds
   * - +aggressors=0
     - 1
     - both aggressors silent
   * - +silent=1
     - 0
     - far end silent
   * - +victim_stop_ui=K
     - never
     - victim transmitter stuck at 0 from bit K (a bench may also set ``victim_stop_bit`` while it runs)
   * - +tx_ppm=P
     - 0
     - transmitter offset, positive faster
   * - +sj_uipp=A, +sj_mhz=F, +sj_from_ui=K
     - 0, 1, never
     - sinusoidal jitter from bit K
   * - +sj_step_uipp=D, +sj_step_ui=N
     - 0, 0
     - amplitude raised by D every N bits, a staircase
   * - +tx_jump_ps=X, +tx_jump_ui=K, +tx_jump_half_ui=H
     - 0, never, 0
     - every bit from K on is X later; with H, only the first H bits of every 2 H
   * - +slicer_offsetK=MV
     - the file's
     - threshold of slicer field K (0..7) at trim zero, for logic cases
   * - +noise=0, +jitter=0
     - on
     - no slicer noise, no ring jitter
   * - +injection_stuck_off=1
     - 0
     - the ring runs free whatever ``inj`` holds (a bench may also set ``injection_stuck_off`` while it runs)
   * - +injection_deaf_code=N
     - none
     - the ring runs free while ``inj`` holds rotator code N
   * - +ring_stop_code=N
     - 64
     - the ring makes no edge at frequency codes from N on, and starts again below N (a bench may also set ``ring_stop_code`` while it runs)
   * - +edge_from_data=1
     - 0
     - the demultiplexer puts each data word on the edge word as well
   * - +seed=N
     - 1
     - noise, jitter and divider start states
   * - +record=FILE, +record_from_ui=K, +record_ui=N
     - none, 0, to the end
     - record of samples and rotator code changes
   * - +record_samples=0, +record_edges=0
     - 1, 1
     - code changes only, data slicers only
   * - +scan_span_ps=S, +scan_step_ps=D
     - 0, 0
     - victim voltage from -S to +S about each recorded sample

.. list-table:: lane_open and lane_closed
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +freq_code=F, +code=C, +trimK=T, +cal=1
     - 0, -1 (no injection), 0, 0
     - lane_open: fixed controls
   * - +ui=N
     - 4000 (open), 600000 (closed)
     - length of the run in UI
   * - +warmup_ui=N
     - 200
     - lane_open: bits before the PRBS7 check starts
   * - +after_lock_ui=N
     - 20000
     - lane_closed: run after LOCKED
   * - +cdr_slow=1
     - 0
     - lane_closed: CDR update every second clk125 cycle
   * - +sj_after_lock_ui=N, +jump_after_lock_ui=N, +record_after_lock_ui=N
     - off
     - lane_closed: start the jitter, the jumps or the record N bits after LOCKED
   * - +trace=FILE
     - off
     - lane_closed: state, frequency code and rotator code at every status poll, from reset to 5 us after LOCKED

A record holds one ``S`` line a sample (clock, jitter-free instant, phase from the victim's main cursor, victim bit, bit sent, victim voltage, its slope, crosstalk, threshold less the front-end offset, slicer input, decision, scan) and one ``C`` line a rotator code change.

Runs
----

``surotor/lanemodel.py`` verilates both benches once (``build``) and runs them. Each build compiles the benches' own C++ and links Verilator's runtime, which ``make deps`` compiles once into ``build/verilator_runtime`` (``build_runtime``) with the flags that the benches' makefiles give it.

``make deps`` also builds both benches once into ``build/verilator_model`` (``build_models``), each stamped with a SHA-256 digest of the Verilator version, its options and every file in ``model/`` and ``rtl/``. ``build`` takes a bench from there when the digest of the present sources matches its stamp, and otherwise builds it in the run folder. The benches read the corner from the parameter file, so one build serves every corner.

``train`` runs the logic from reset at a transmitter offset. It returns the state and cause, the model time from reset to LOCKED (``train_us``, from the sequencer's own count of ref125 cycles), the frequency code, the trims, the fastest clk125 seen (design review DR12), and for the loop (DR5) the settled rotator code, the dither and the latency. These are taken from the rotator codes recorded from 4000 UI after LOCKED over the next 16000 UI: the settled code is their time-weighted mean, the dither their peak-to-peak span. The update period is one clk125 cycle, or two at the slower rate. For the latency the data's phase then steps 4 LSB later and back every 2000 UI, 16 times. The code's answers, each taken from its level before the jump, are averaged, and the loop latency is the time from the jump's arrival at the slicers until the mean has moved a quarter of an LSB, plus the ring's settling, in updates. A second reading comes from the dither itself: a bang-bang loop whose answer comes L updates late runs L steps past every turn, so its dither repeats every 4 L updates, and the first minimum of the code's autocorrelation is half that period (``limit_cycle_updates``). Where the loop wanders more than the jumps move it, the first reading is reported as not measured.

``eye`` runs the model at fixed codes without noise or jitter for 8000 UI and records the last 4000, with a scan of the victim over plus and minus 500 ps about each data decision. It returns the slicer input at the data clocks' sampling instants with the bits sent, for ``surotor/measure.eye_at_samples``, in mV. ``jtol`` trains at 200 ppm and then raises sinusoidal jitter in a staircase, each step a whole number of periods long. ``horizontal_eye`` gives the horizontal eye from an eye run and a training.

``python3 -m surotor.lanemodel FILE`` runs all of it from a parameter file and prints each figure as ``name = number``. ``--cdr-slow`` runs every closed loop with the CDR updating every second clk125 cycle.

Estimates
---------

``model/stateye.py`` turns the model's samples into error rates. Each decision's margin m is its victim voltage against the trimmed threshold, signed by the bit sent, and its error probability is

.. math::

   P = \sum_c p(c)\, Q\!\left(\frac{m + c}{\sigma}\right), \qquad \sigma^2 = \sigma_n^2 + (v'\,\sigma_j)^2

where p(c) is the distribution of the crosstalk c at the decision's phase, v' the slope of the victim's voltage and sigma_j the ring's random jitter. The horizontal eye is taken from the eye run's scan of every data decision over plus and minus one UI: the mean P of all four data slicers at each common offset, averaged over the dither's distribution, gives the bathtub, and the width where it stays at or below 1e-12 is the eye. Before the dither is applied, each data clock's mean P at every offset is replaced by the larger of its values at that offset plus and minus ``ring_spacing_mismatch_ps``, interpolated in its logarithm. This treats mismatch as a static error of either sign on each clock, so the eye loses up to twice that value. Jitter tolerance is the largest step of the staircase below the first step whose mean P exceeds 1e-12, where each decision keeps the phase at which the closed loop placed it. There each decision is moved by plus and minus ``ring_spacing_mismatch_ps`` along the victim's slope at that decision, and each data clock's mean P over the step is taken at the worse of the two. A step in which a data clock slips by a bit counts as failed.

Every estimate assumes:

- slicer noise of 1.0 mV rms, stated, and the front end's own noise from its noise analysis, gaussian and independent between decisions;
- ring random jitter of 1.5 ps rms on every edge, gaussian, entering through the victim's slope;
- crosstalk from both aggressors sending independent random symbols on the victim's bit boundaries, its distribution the convolution of their cursors at the decision's phase, so combinations that a run of finite length never reaches are covered;
- the victim's ISI as the PRBS7 pattern gives it in the run;
- the CDR's dither as measured in the training at 0 ppm, 4000 UI after lock, over 16000 UI;
- the eight clocks' spacing from the measured phase table;
- a static mismatch error of ``ring_spacing_mismatch_ps`` on each data clock in the worse direction;
- the front end as linear, with the rms fit error of its characterisation (2 to 3 mV at tt) left out;
- for jitter tolerance, the CDR's phase error as observed over the staircase step (4 periods at 1 MHz, 20 at 10 MHz).

Results
-------

The model bench and the lane bench print every model figure at tt, ss and ff in CI, and the datasheet's result tables (``doc/results.rst``, generated by ``make results``) hold the last clean-clone CI run. In that run (2026-12-21) training took 54.8 us at every corner, the horizontal eye at 1e-12 was 0.357, 0.356 and 0.262 UI at tt, ss and ff with the stated 15.6 ps of clock mismatch, jitter tolerance at 1 MHz was 0.9, 0.8 and 0.9 UIpp, and the model's vertical eye on the lane's own bits was within 1.5, 0.42 and 6.95 % of the transistor lane's.

Limits of what was run
----------------------

Each corner's parameter file comes from block runs of the schematic at that corner, with no mismatch. The slicer's noise and the ring's jitter are stated, not simulated, and only ``ring_spacing_mismatch_ps`` carries mismatch, read from the committed result of a separate 30-sample run of the clock path at tt. Temperature and supply between the corners are not modelled, so the tracking case waits for the tracking ring.
