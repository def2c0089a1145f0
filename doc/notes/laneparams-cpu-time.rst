Block characterisation over its CPU budget
==========================================

The model and lane benches characterise the front end, the clock path, the slicer and the dividers at their corner before the model runs, and a fault reruns them. At commit 3e630d9 one characterisation cost 983 CPU seconds of ngspice at tt_1v20_27c on the machine of the runs below, against 270 s a run in the CI budget, and about 1000 to 1150 s on the CI machine. The phase table took 576 s of it.

Cause
-----

Every figure below comes from ``signoff sim signoff/lane.toml model --corner CORNER``, run one at a time on three pinned cores of a shared machine, on schematic blocks with the ring core extracted from its layout. Each ngspice run was timed by a wrapper that recorded its user and system CPU.

The phase table held every rotator code four reference cycles in two runs of 296 and 304 ns, each with its own acquisition, and the clock path costs about one CPU second a simulated nanosecond whatever the step limit. The pick counted each of its trial codes in a transient of its own from the operating point, six counts and the pull's run with the reference still. The dividers ran 36 ns with the retiming and both demultiplexers, at about 2.8 CPU s a nanosecond, and the slicer's twelve halvings were twelve ngspice runs, each loading the kit's models again.

A dwell of one or two cycles with a first-order correction, which would have cut the table to a quarter or a half, was run at tt and dropped. The first readings after each step sat 52 to 74 ps (one cycle) and 16 to 24 ps (two cycles) behind the four-cycle table, and a correction with one time constant and one gain left errors of 2 to 8 ps. The amplitude of a step's approach, against the distance that the clock has to go at the step, is 0.99 at the codes that are multiples of 8 and 1.23 to 1.29 at the others, and it differs by up to 0.17 between the eight groups of codes, so a single reading of a code cannot be carried to the table within 2 ps.

Fitted to the codes held 16 ns, the clocks approach their final phases with a time constant of 3.59 ns at tt, 3.66 ns at ss and 3.46 ns at ff. ``settle_constant``, which measures against the last reading of the hold, reads 2.85, 2.98 and 2.78 ns. The table is read 5.9 ns after each step, and so sits 3.5 to 9.2 ps (median 6.3) short of the settled phases at tt, 4.2 to 9.0 ps at ss and 3.8 to 9.5 ps at ff. Its definition is kept as it was, so that the model takes the same table.

Fix
---

.. list-table::
   :header-rows: 1

   * - Part
     - Method now
   * - phase table
     - one run: acquisition at code 60, codes 61 to 63 as a lead-in, then every code from 0 to 63 held three cycles (0, 4 and 63 held eight) and the frequency-code step at code 63, 472 ns in all
   * - table reading
     - each code's crossings after the first two reference edges give its final phase and amplitude for a first-order approach whose time constant is fitted to codes 0, 4 and 63; the table is what each clock reads at the third edge in a staircase of four-cycle holds, with the share that the code below still carries at the step
   * - pick
     - ``surotor.freqpick.pick`` on the predicted table scaled by the pull, as the logic picks from ``ring_free_mhz``; the pull and the neighbour's count are measured at that code only, each from the operating point as before, and again if the scaled table picks another code
   * - clock-path decks
     - KLU with a pivot threshold of 0.1, and the sparse solver again for a run that stops on a too-small step
   * - dividers
     - 30 ns, read over the last 16 ns, which hold two edges of each 125 MHz clock
   * - slicer
     - the twelve halvings of all three slicers in the control block of one ngspice run

On the old runs' own four-cycle staircase at tt, the same two-reading fit predicted the third reading within 0.35 ps rms and 0.93 ps at worst. The lead-in is there because the clocks still drift after the acquisition, 2 to 7 ps at 24 ns and decaying with a time constant of about 13 ns, which code 0 took into its fit when it was entered straight from the acquisition (1.5 ps off the old table at tt and 3.4 ps at ss). The first 60 ns of the table deck at ss, run side by side on the sparse solver and on KLU, took 85.5 and 77.5 CPU s.

The front end keeps its 360 bits. Fits of the first 250 and 300 bits of the tt run gave responses within 0.45 % and 0.17 % of the main cursor and a fit error of 2.15 and 2.33 mV rms against 2.28 mV, but with the 300-bit fit the model's CDR dither at ff was 4 or 5 LSB in three seeds of five, where the 360-bit fit gave 3 LSB in all five, and the horizontal eye fell from 0.33 to between 0.20 and 0.32 UI. The Verilator build was tried with the C++ at -O0 and -O1, its runtime library at -O0, ``--x-initial fast``, Verilator's own -O0 and both tops in one folder. The C++ at -O0 took the build from 72 to 64 CPU s and the model run from 19 to 93 s, the runtime at -O0 the model run to 31 s, and none of the others saved CPU, so the build is as it was.

Comparison
----------

Old is commit 3e630d9; new is the working tree with these changes. The codes, delays and responses are the parameter file's, the others the model bench's printed figures, each at model seed 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss
     - ff
   * - frequency code, old / new
     - same
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - ring_free_mhz, worst difference
     - 0.05 %
     - 0.0002 %
     - 0.0000 %
     - 0.0000 %
   * - ring_phase_ps, worst difference but codes 5, 32, 33 (ps)
     - 2 ps
     - 1.31 (code 50)
     - 1.05 (code 0)
     - 1.19 (code 49)
   * - ring_phase_ps at codes 32, 33 and 5 (ps)
     - 2 ps
     - 3.92, 1.20, 1.54
     - 5.46, 1.99, 1.51
     - 3.24, 1.10, 1.34
   * - table INL (LSB)
     - 0.1 LSB
     - 0.912 / 0.925
     - 0.796 / 0.783
     - 0.979 / 0.984
   * - table spacing error (ps)
     - 1 ps
     - 16.33 / 16.29
     - 15.42 / 15.88
     - 15.29 / 15.01
   * - locked at n = 0 and 4
     - same
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ring_settle_ps
     - 10 %
     - 2854 / 2853
     - 2974 / 2984
     - 2770 / 2776
   * - step_shift_ps
     - 10 %
     - -37.15 / -36.65
     - -41.66 / -43.85
     - -28.17 / -27.78
   * - ring_shift_ps_per_pct
     - 10 %
     - 40.50 / 39.95
     - 39.17 / 41.23
     - 40.01 / 39.46
   * - divider delays and clk250 after ck0, worst difference (ps)
     - 5 ps
     - 0.08, 1
     - 1.08, 1
     - 0.09, 0
   * - responses, worst difference of the main cursor
     - 2 %
     - 0.00 %
     - 0.00 %
     - 0.00 %
   * - front-end fit error (mV rms)
     - similar
     - 2.284 / 2.284
     - 2.193 / 2.193
     - 2.189 / 2.189
   * - slicer_trim_step_mv
     - 2 %
     - 2.452 / 2.452
     - 2.196 / 2.196
     - 2.830 / 2.830
   * - train_us
     - seed noise
     - 54.784 / 54.784
     - 54.776 / 54.776
     - 54.776 / 54.776
   * - heye_ui
     - seed noise
     - 0.2970 / 0.2367
     - 0.3437 / 0.3426
     - 0.3286 / 0.3229
   * - jtol_1mhz_uipp
     - seed noise
     - 0.90 / 0.90
     - 0.90 / 0.90
     - 0.80 / 1.00
   * - jtol_10mhz_uipp
     - seed noise
     - 0.30 / 0.30
     - 0.35 / 0.40
     - 0.35 / 0.30
   * - inl_lsb
     - seed noise
     - 0.912 / 0.925
     - 0.796 / 0.783
     - 0.979 / 0.984
   * - veye_model_mv
     - seed noise
     - 264.53 / 264.91
     - 297.54 / 296.79
     - 225.31 / 225.08
   * - CDR dither (LSB peak to peak)
     - seed noise
     - 4 / 5
     - 3 / 3
     - 3 / 3

Every difference is inside its bound but the table at code 32 and the horizontal eye at tt, which the seeds below show. The old runs entered code 32 from code 31 held 24 ns after the first run's acquisition, and code 5 from code 4 held 16 ns for the lock check, so their readings there carry less of the step below than the staircase does. The new table is 3.2 to 5.5 ps later than the old at code 32, with 2.0 ps at code 33 at ss, and up to 1.5 ps at code 5.

The model's horizontal eye follows its CDR dither, which takes whole LSB steps from seed to seed, each step about 0.06 UI. Seeds 1 to 5 of the model, each on the old and the new parameter file, gave these eyes (UI) and dithers (LSB peak to peak):

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameters
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - Seed 5
   * - tt
     - old
     - 0.2970, 4
     - 0.2961, 4
     - 0.2988, 4
     - 0.2974, 4
     - 0.3543, 3
   * - tt
     - new
     - 0.2367, 5
     - 0.2962, 4
     - 0.1765, 6
     - 0.3552, 3
     - 0.2359, 5
   * - ss
     - old
     - 0.3437, 3
     - 0.2937, 4
     - 0.4116, 2
     - 0.4117, 2
     - 0.3437, 3
   * - ss
     - new
     - 0.3426, 3
     - 0.2314, 5
     - 0.4082, 2
     - 0.4082, 2
     - 0.3427, 3
   * - ff
     - old
     - 0.3286, 3
     - 0.3295, 3
     - 0.3284, 3
     - 0.3284, 3
     - 0.3281, 3
   * - ff
     - new
     - 0.3229, 3
     - 0.3235, 3
     - 0.3231, 3
     - 0.3226, 3
     - 0.3224, 3

At equal dither the new parameters give an eye within 0.001 UI of the old at tt, 0.001 to 0.003 UI lower at ss and 0.006 UI lower at ff. At tt the new file gave a dither of 5 or 6 LSB in three seeds of five, and the old file in none, so the eye at tt, 0.18 to 0.36 UI against 0.30 to 0.35 UI, moved more than the old file's seeds did. The table differs there by at most 1.3 ps at the codes that the loop dithers over (57 to 61). Jitter tolerance took the same staircase steps as the old seeds, 0.8 to 1.0 UIpp at 1 MHz and 0.30 to 0.35 UIpp at 10 MHz, but for one new seed at ss with 0.40 UIpp at 10 MHz, and the training time stayed within 8 ns.

CPU at tt
---------

.. list-table::
   :header-rows: 1

   * - Decks
     - Runs, old / new
     - Old, alone
     - New, alone
     - Old, side by side
     - New, side by side
   * - phase table
     - 2 / 1
     - 696
     - 570
     - 594
     - 440
   * - front end
     - 1 / 1
     - 130
     - 116
     - 106
     - 78
   * - front end, cal
     - 1 / 1
     - 25
     - 18
     - 19
     - 21
   * - front end, noise
     - 1 / 1
     - 2
     - 1
     - 2
     - 1
   * - dividers
     - 1 / 1
     - 126
     - 81
     - 118
     - 72
   * - spread
     - 1 / 1
     - 80
     - 68
     - 55
     - 60
   * - counts with the reference running
     - 6 / 2
     - 156
     - 42
     - 109
     - 37
   * - count with the reference still
     - 1 / 1
     - 25
     - 20
     - 18
     - 16
   * - slicer
     - 14 / 3
     - 56
     - 47
     - 53
     - 34
   * - all ngspice runs
     - 28 / 12
     - 1295
     - 964
     - 1073
     - 759

The columns give CPU seconds at tt_1v20_27c. "Alone" is one model bench after the other, old then new, on the same three cores while other work shared the machine, and "side by side" is every ngspice run of those two benches run again, three at a time and old beside new. The front end's deck is the same in both, and it took 106 and 78 CPU s side by side, so a single run's figure moves by about a fifth with the machine's load. The new ngspice runs took 0.71 and 0.74 of the old ones, and the bench printed characterisation_and_build_cpu_s = 1070.0 against 1395.9 with the Verilator build. An earlier run of the old bench alone, with the machine less loaded, spent 983 CPU s in ngspice.

Open
----

The characterisation still spends about 700 CPU s in ngspice at tt on this machine, twice the 350 s aimed at. The table run is more than half of it, and its definition needs two readings of every code clear of the next step, three cycles a code. A shorter run needs a table defined otherwise, agreed with the model.

The table lags the settled phases by 3 to 10 ps and ``ring_settle_ps`` is about a fifth shorter than the fitted approach, both as before. At tt the model's dither, and with it the horizontal eye, went to a larger class in three seeds of five for table differences of at most 1.3 ps. How far the loop's dither follows such small changes of the table is not settled here.

Characterisation outside the phase table
----------------------------------------

After the changes above, the decks outside the phase table and the Verilator build still cost about as much CPU as the table run. Each deck of the tt characterisation of commit 07a2582 was run again by hand with ``rusage all``, one ngspice thread, on schematic blocks with the ring core extracted, while the machine was shared with other work. All figures in this section come from such runs or from ``signoff sim signoff/lane.toml model --corner CORNER`` runs into ``/tmp/charrest``, which are named where they are used.

Cause
~~~~~

The front end's run (181 ns) is held to a 10 ps step by its ``tran 10p``, and 19874 time points on the sparse solver took 56.9 CPU s, 36.6 s of it in loading the devices and 9.6 s in factoring. The transmitters are PWL sources, which set two breakpoints on every edge of every transmitter. A run of the same deck with ``option klu`` at KLU's default pivot threshold stopped at 64.0 ns with "Timestep too small" at the inner node of the termination's ESD diode (``xfront.xterm.xesdvddn``), after 17.4 CPU s. The kit's warning that V(i1,c) of the termination resistors exceeds vmax comes from the diverging Newton iterates before the stop, and ngspice still wrote the 6972 points up to 64.0 ns, so the run looked like a short one unless its log was read. With the pivot threshold at 0.1, as ``surotor/spice.py`` sets it, the same deck ran to the end in 49.7 CPU s, with three vmax warnings in its log, and gave the same responses to four decimals of the main cursor and 2.2836 against 2.2841 mV rms of fit error.

The clock-path decks each spend about 2.2 CPU s before the transient (1.7 s loading and expanding the netlist, 0.5 s in the operating point), and then about 0.47 CPU s a simulated nanosecond on a 20 ps step (count45: 9.2 s for 16 ns, 808 time points; spread: 32.6 s for 67 ns). The divider run of 30 ns took 36.1 CPU s. clk250's delay after ck5 and clk125's delay settle within about 10 ns. ref125's delay settles more slowly, at ss from 1124.7 ps at 11.5 ns to 1116.9 ps at 19.5 ns and 1114.6 ps at 27.5 ns. clk250's delay after ck0 moved from 1633.5 to 1628.8 ps over the run at tt and from 1788.5 to 1785.7 ps at ss, because the clocks' spacing is still settling after the acquisition. The slicer search took 20.5 CPU s, 5 s of it in the twelve operating points, each found by dynamic gmin stepping, and 15 s in twelve transients of 3.6 ns on a 10 ps step (4776 time points).

The Verilator build compiles the runtime (``verilated.cpp``, ``verilated_threads.cpp`` and ``verilated_timing.cpp``, 6.5 CPU s) once for each of the two benches, and these objects are the same bytes in both.

Fix
~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Method now
   * - front end
     - transmitters from B sources of the same waveforms, with the victim's ac 1 on a 0 V source in series with its p side for the slicer-load analysis; KLU with a pivot threshold of 0.1, and the sparse solver again for a run that stops on a too-small step
   * - front end with cal asserted
     - the same B sources on the sparse solver
   * - dividers
     - 20 ns, read over the last 8 ns, which hold two rising edges of clk250 and exactly one of clk125 and of ref125
   * - clk250 after ck0
     - clk250's delay after ck5 in the divider run plus ck5's lead over ck0 at rotator code 0 in the phase table (``laneparams.after_earlier_clock``)
   * - Verilator build
     - ``make deps`` compiles the runtime once into ``build/verilator_runtime`` from a verilated lane_open (``lanemodel.build_runtime``), with a stamp of the Verilator version; each build verilates with ``--output-groups`` equal to its jobs, as ``--binary -j`` did, and links those objects, and fails if they are missing or from another Verilator

The B sources set no breakpoints, so the front end's run on KLU takes 18121 time points against 19874, and its responses differ from the old run's by at most 0.041 % of the main cursor at tt. The fit error rises from 2.284 to 2.351 mV rms at tt, from 2.193 to 2.271 mV at ss and from 2.189 to 2.245 mV at ff. The cause of that rise was not traced.

Attempts
~~~~~~~~

Every attempt below was run on a deck of the tt characterisation (``/tmp/charrest/old_tt``) and timed alone, with other work on the machine, unless a pair is given, which was run side by side. A response difference is the largest difference of the victim, near or far response from the old run's, as a share of the main cursor.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU s
     - Result
     - Kept
   * - front end, sparse, PWL transmitters, largest step 10 ps (as before)
     - 56.9
     - fit error 2.284 mV rms
     - reference
   * - front end, KLU at its default pivot threshold
     - 17.4
     - stopped at 64.0 ns on a too-small step at the ESD diode's inner node
     - no
   * - front end, KLU with pivot threshold 0.1
     - 49.7
     - same responses to 0.0001 % of the cursor
     - as part of the next
   * - front end, KLU, B sources, 10 ps
     - 43.9
     - responses within 0.041 %, fit error 2.351 mV
     - yes
   * - front end, KLU, B sources, 12 ps
     - 37.5
     - responses within 0.36 %
     - no
   * - front end, KLU, B sources, 15 ps
     - 30.4
     - responses within 0.96 %
     - no
   * - front end, KLU, B sources, 20 ps
     - 24.6
     - responses within 2.18 %
     - no
   * - front end, KLU, PWL, 20 ps
     - 28.3
     - responses within 1.85 %
     - no
   * - front end with cal asserted, KLU and B sources, old beside new
     - 11.0 / 15.4
     - operating point failed gmin and source stepping and was found by a transient; cal_gain 4.1 % higher
     - no, sparse solver kept for this run
   * - slicer search, decisions read at 3.1 ns instead of 3.6 ns
     - 19.9 against 20.5
     - same thresholds
     - no, within the machine's spread
   * - slicer search, ``option noopiter``
     - 21.8 against 20.5
     - same thresholds
     - no
   * - slicer search, ``.nodeset`` of q and qb low and high in all three slicers, old beside new
     - 22.0 / 21.6
     - same thresholds; every operating point still went to dynamic gmin stepping
     - no
   * - slicer search, largest step 20 ps, old beside new
     - 20.8 / 15.2 (tt), 21.5 / 14.1 (ss), 22.3 / 15.0 (ff)
     - thresholds at trims -31 and +31 moved by 0.06 mV at tt, 0.45 mV at ss and 4.0 mV at ff, so the trim step by 0.04 %, 0.65 % and -4.6 %
     - no
   * - spread with 4 ns of settling after each code step instead of 6 ns (59 ns run)
     - 30.9 against 32.6
     - frequencies 0.003 to 0.005 % higher at codes 48 to 0, as the ring's period still drifts by up to 0.05 % over a window after the operating point
     - no
   * - Verilator build without ``--output-groups``, old beside new
     - 58.2 / 53.9
     - the slow code of lane_open compiled as fifteen files instead of two
     - no
   * - Verilator build with the runtime once in ``make deps`` and ``--output-groups``, old beside new
     - 53.5 / 41.1, 61.2 / 47.6
     - runtime objects the same bytes as each build's own
     - yes
   * - lane_open's C++ in one file (``VM_PARALLEL_BUILDS=0``)
     - 48.1 against 25
     - the slow code compiled at -Os with the fast
     - no

The counts at the picked code and its neighbour, and the count with the reference still, were kept as three runs from the operating point. Stepping the neighbour into the first run would save one start-up of about 6 CPU s, but its window would no longer share the drift of the bias with the picked code's window, which the spread run shows at up to 0.05 % a window, against steps of 0.6 to 1.1 % that ``shift_ps_per_pct`` is taken from.

CPU side by side
~~~~~~~~~~~~~~~~

Each deck of the old and the new characterisation was run again by hand from its run folder, old beside new, one ngspice thread each, and timed with ``/usr/bin/time`` (user and system CPU seconds). The decks of tt come from ``/tmp/charrest/old_tt`` and ``/tmp/charrest/new_tt_first`` (frontchar_cal from ``new_tt``), of ss from ``old_ss`` and ``new_ss``, of ff from ``old_ff`` and ``new_ff``. Where a deck is unchanged the two runs are of the same deck, and their difference shows the machine's spread. The Verilator build was timed the same way in two pairs, each build with two make jobs.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt, old / new
     - ss, old / new
     - ff, old / new
   * - frontchar
     - 57.1 / 47.4
     - 55.0 / 46.7
     - 62.1 / 52.8
   * - frontchar_cal
     - 15.4 / 13.6
     - 11.6 / 10.3
     - 12.8 / 13.1
   * - dividers
     - 40.9 / 27.3
     - 37.7 / 25.4
     - 45.1 / 32.2
   * - spread (same deck)
     - 35.0 / 34.0
     -
     -
   * - count45, count46, still45 (same decks)
     - 32.2 / 32.2
     -
     -
   * - slicerchar_search (same deck)
     - 25.4 / 26.0
     -
     -
   * - slicerchar_delay, slicerchar_cm, frontchar_noise (same decks)
     - 3.5 / 3.6
     -
     -
   * - all ngspice runs outside the table
     - 209.6 / 184.0
     -
     -
   * - Verilator build
     - 53.5 / 41.1 and 61.2 / 47.6
     -
     -

The ngspice runs outside the table take 0.88 of the old CPU at tt, and with the Verilator build 0.86 (225 against 263 CPU s).

Comparison
~~~~~~~~~~

Old is commit 07a2582, new the working tree with these changes, each from one model bench at the corner on schematic blocks with the ring core extracted: ``/tmp/charrest/old_tt``, ``old_ss`` and ``old_ff`` against ``new_tt``, ``new_ss2`` and ``new_ff2``. The codes, delays and responses are the parameter file's, the others the model bench's printed figures at model seed 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss
     - ff
   * - frequency code, old / new
     - same
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - ring_free_mhz, worst difference
     - 0.05 %
     - 0.0000 %
     - 0.0000 %
     - 0.0000 %
   * - pull_pct, old / new
     - 0.005
     - 0.004339 / 0.004339
     - 0.02646 / 0.02646
     - 0.005497 / 0.005497
   * - clk250, clk125 and ref125 delays, worst difference (ps)
     - 5 ps
     - 0.12
     - 1.15 (ref125)
     - 0.22
   * - clk250 after ck0, old / new (ps)
     - 5 ps
     - 1629.69 / 1630.06
     - 1787.34 / 1783.33
     - 1523.13 / 1521.61
   * - responses, worst difference of the main cursor
     - 2 %
     - 0.041 %
     - 0.025 %
     - 0.033 %
   * - front-end fit error (mV rms)
     - similar
     - 2.284 / 2.351
     - 2.193 / 2.271
     - 2.189 / 2.245
   * - slicer_trim_step_mv
     - 2 %
     - 2.452 / 2.452
     - 2.196 / 2.196
     - 2.830 / 2.830
   * - cal_gain (1e-4)
     - none given
     - 1.1629 / 1.1624
     - 1.5709 / 1.5703
     - 0.7546 / 0.7544
   * - train_us
     - seed noise
     - 58.928 / 58.928
     - 58.928 / 58.928
     - 58.928 / 58.928
   * - heye_ui
     - seed noise
     - 0.3526 / 0.3529
     - 0.3429 / 0.3435
     - 0.3233 / 0.3234
   * - jtol_1mhz_uipp
     - seed noise
     - 0.900 / 0.900
     - 0.900 / 0.900
     - 0.900 / 0.900
   * - jtol_10mhz_uipp
     - seed noise
     - 0.350 / 0.350
     - 0.350 / 0.350
     - 0.300 / 0.300
   * - veye_model_mv
     - seed noise
     - 264.83 / 264.81
     - 296.73 / 296.65
     - 225.12 / 225.08
   * - CDR dither (LSB peak to peak)
     - seed noise
     - 3 / 3
     - 3 / 3
     - 3 / 3

The clock-path decks, the slicer decks and the noise deck are unchanged, so the codes, the table, the pull, the counts and the slicer figures are the same numbers. The largest change is clk250's delay after ck0 at ss, 4.0 ps lower than the old reading, which was taken over 14 to 30 ns while it still fell from 1788.5 to 1785.7 ps. ref125's delay at ss is read from its edge at 19.5 ns, 1.2 ps above the old median of its edges at 19.5 and 27.5 ns. With its edge at 11.5 ns also in the span, as a 10 ns span had it in ``/tmp/charrest/new_ss``, it was 5.0 ps above the old value.

Open
~~~~

The runs outside the table still cost 0.86 of the old CPU with the build at tt, against the half aimed at, and the rest is held by the methods that the model takes. The front end needs its 10 ps step, since 12 ps already moves the responses by 0.36 % of the cursor. The slicer search needs its 10 ps step at ff. The counts and the pull need their three runs from the operating point, so that the bias's drift after the start cancels between them. A further cut needs a method agreed with the model, such as a count that does not rest on that cancellation or a front-end fit on a shorter run.

The printed characterisation_and_build_cpu_s of single benches, one after the other on the shared machine, moved by more than the change: 508.5 / 448.3 at tt, 479.0 / 498.6 at ss (451.4 in ``new_ss``) and 508.8 / 470.4 at ff. The figures above of decks side by side are the ones to compare.

Phase table from one staircase fit (measured, not taken)
--------------------------------------------------------

After the changes above the phase table was still the largest deck of the characterisation: 253 CPU s of ngspice for 472 simulated ns at tt_1v20_27c, run side by side with the deck below, where the model bench alone printed characterisation_and_build_cpu_s = 508.1. The clock path costs about 0.5 CPU s a simulated nanosecond whatever the step limit, so only a shorter run saves CPU.

Cause
~~~~~

Each code was held three cycles so that its own two readings, the rising crossings after the first two reference edges, lay 1.9 to 5.9 ns after its step. Each code was fitted from those two readings alone, and the falling crossings, which come half a period later, were not read. A lead-in of three codes (18 ns) let the clocks' start-up drift die away before code 0.

Method tried
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Method now
   * - table run
     - acquisition at code 63, then every code from 0 to 63 held 2.5 cycles (codes 0, 4 and 63 held eight, code 3 three, so that code 4 starts just after a reference edge) and the frequency-code step at code 63, 394 ns in all; the steps fall alternately just after a reference edge and just after the middle of a cycle
   * - readings
     - the rising and the falling crossings of every clock from 1.5 ns after each step to the frequency step, a falling crossing taken as the phase plus an edge offset of the clock's own
   * - fit
     - for each clock one linear least-squares fit in which every code's settled phase is an unknown, with the edge offset, the acquisition's own settled phase and its leftover approach; each step is followed after a dead time as a first-order approach, with one time constant and six dead times for all clocks, found by a pattern search around the linear fit
   * - dead times
     - by the clock's place against the node that takes the step's injector unit (four places, a clock and its complement alike), plus one shift for the steps into a multiple of 8 and one for the clocks of the node that gives the unit in the step after it, the two steps that switch every count bit of one node
   * - table
     - the reading at the third edge of the four-cycle staircase, computed from the fitted phases, time constant and dead times, so its definition and what the model takes are as before
   * - lock checks, settling, frequency-step shift
     - unchanged, on codes 0, 4 and 63 held eight cycles

Crossings within 1.5 ns of a step are left out, because the first 1.5 ns of a step's response differ from a dead time and first order by up to 3 ps, most at the two steps around each multiple of 8. At tt the fit gave a time constant of 3.54 ns, place dead times of 1.03, 0.85, 1.04 and 1.28 ns, -1.12 ns for the steps into a multiple of 8 and +0.20 ns for the step after it, and a residual of 0.33 ps rms.

Attempts
~~~~~~~~

Every run below is a table deck at tt_1v20_27c and frequency code 45 on the netlists of the model bench run of 07a2582 (schematic blocks with the ring core extracted from its layout), read by the new fit unless said otherwise. The reference for the definition is a run that holds every code four cycles, as the model's staircase does, and reads the third edge after each step directly. CPU is ngspice's user and system time, two runs at a time on the shared machine, the pairs marked side by side being the figures to compare.

.. list-table::
   :header-rows: 1

   * - Table run
     - Simulated
     - CPU
     - Against today's table, worst / rms
     - Against the four-cycle staircase, worst / rms
   * - today's (three cycles, lead-in of three codes), read as today
     - 472 ns
     - 253.0 s, side by side with the new run
     - 0 / 0
     - 1.19 / 0.50 ps
   * - today's, read by the new fit
     - 472 ns
     - (same run)
     - 1.31 / 0.47 ps
     - 1.05 / 0.42 ps
   * - four-cycle staircase, read directly
     - 570 ns
     - 272.7 s
     - 1.19 / 0.50 ps
     - 0 / 0
   * - one cycle, lead-in of three codes
     - 216 ns
     - 109.5 s
     - 12.7 / 3.2 ps (every crossing fitted, eight place dead times)
     - 12.3 / 3.3 ps
   * - 1.5 cycles, lead-in of three codes
     - 280 ns
     - 147.1 s
     - 9.0 / 2.5 ps
     - 8.7 / 2.4 ps
   * - two cycles, lead-in of three codes
     - 344 ns
     - 177.8 s
     - 2.51 / 0.89 ps
     - 2.46 / 0.93 ps
   * - 2.5 cycles, no lead-in
     - 393 ns
     - 196.3 s
     - 1.73 / 0.62 ps
     - 1.40 / 0.63 ps
   * - 2.5 cycles, multiples of 8 held three, no lead-in
     - 400 ns
     - 205.0 s, side by side with today's at 241.6 s
     - 1.85 / 0.60 ps
     - 1.47 / 0.62 ps
   * - three cycles, no lead-in
     - 454 ns
     - 225.2 s
     - 1.31 / 0.47 ps
     - 1.08 / 0.44 ps
   * - 2.5 cycles as committed
     - 394 ns
     - 197.0 s, side by side with today's
     - 1.97 / 0.61 ps
     - 1.44 / 0.62 ps

The shorter dwells fail on the model of the step, not on the count of readings. A fit of all crossings of the one-cycle run left 0.55 ps rms, as on today's run, but a code held 2 ns is seen only through the start of its approach, and a final phase from it carries about three times the error of the readings, as a least-squares covariance of the same schedule gives (1.7 times for 1.5 cycles, 1.1 for two and 0.7 for three). The table of the shorter runs also sits later than the staircase's on average, by 1.2 ps at 1.5 cycles and 0.2 ps at two.

These fits were also tried and dropped, on today's run and on the one- and two-cycle runs:

- one dead time for every step, or dead times by code modulo 8 alone: 4 to 20 ps off, most at the codes next to each multiple of 8;
- a dead time and a time constant of each clock's own, a second, faster time constant for the clocks' spacing, and a correction of the first 1.5 ns of every step tabled by place and carry: no better than the dead times by place on the two-cycle run (2.7 to 3.3 ps worst against the staircase);
- dead times by place and by code modulo 8 together: 1.80 ps at tt and 2.21 ps at ss against today's table, as without them;
- readings from 0, 1.0, 1.25 and 2.0 ns after each step instead of 1.5 ns: 6.4, 4.2, 3.4 and 2.9 ps worst against today's table on the two-cycle run, where 1.5 ns gave 2.8 ps, and 2.11, 2.26 and 1.99 ps (1.25, 1.75 and 2.0 ns) against 2.19 ps on the committed run at ss;
- rising crossings only: 8.0 ps worst on the two-cycle run;
- a start-up drift term with a time constant of 13 ns: the fit's squared error changed by 2 % for constants from 4 to 26 ns, and code 0 moved by up to 2 ps with it, so the acquisition's leftover approach alone is fitted. Without a lead-in, code 0 stays within 0.7 ps of today's table at tt.

The first 60 ns of the one-cycle deck took 29.9 CPU s with the simulator's defaults, 30.9 s with trtol = 14, 32.0 s with reltol = 2e-3 and 40.7 s with gear integration, so the simulator's options are as they were.

Comparison
~~~~~~~~~~

Old is 07a2582, new the working tree with this change. At each corner the table decks of both ran side by side, one ngspice thread each, on the netlists of the old model bench run at that corner (schematic blocks with the ring core extracted from its layout), and the model bench ran once with each, one characterisation at a time. The model bench's own tables were the same as those of the side-by-side runs to the last digit.

.. list-table::
   :header-rows: 1

   * - Figure, old / new
     - Bound
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - frequency code of the table
     - same
     - 45 / 45
     - 63 / 63
     - 25 / 25
   * - table, worst difference
     - 2 ps
     - 1.97 ps (code 17, ck2)
     - 2.19 ps (code 31, ck4)
     - 1.88 ps (code 24, ck4)
   * - table, differences over 2 ps
     - none
     - 0 of 512
     - 7 of 512
     - 0 of 512
   * - table, rms and mean difference
     -
     - 0.61, +0.32 ps
     - 0.85, +0.53 ps
     - 0.66, +0.17 ps
   * - table against the four-cycle staircase, worst and rms
     -
     - 1.19, 0.50 / 1.44, 0.62 ps
     - 1.78, 0.36 / 2.24, 0.90 ps
     - not run
   * - table INL
     - 0.1 LSB
     - 0.936 / 0.934
     - 0.774 / 0.802
     - 0.988 / 0.973
   * - worst spacing error
     - 1 ps
     - 16.06 / 15.69 ps
     - 15.43 / 15.42 ps
     - 15.08 / 15.49 ps
   * - ring_settle_ps
     - 10 %
     - 2887 / 2877
     - 2972 / 2959
     - 2881 / 2821
   * - step_shift_ps
     - 10 %
     - -36.50 / -36.60
     - -43.82 / -43.75
     - -27.60 / -27.75
   * - ring_shift_ps_per_pct
     - 10 %
     - 39.78 / 39.89
     - 41.19 / 41.12
     - 39.20 / 39.41
   * - locked at n = 0 and 4, ring_settle_ns
     - same
     - 1, 7.9 / 1, 7.9
     - 1, 7.9 / 1, 7.9
     - 1, 7.9 / 1, 7.9
   * - inl_lsb and inl_extracted_lsb
     - seed noise
     - 0.936 / 0.934
     - 0.774 / 0.802
     - 0.988 / 0.973
   * - train_us
     - seed noise
     - 58.928 / 58.928
     - 58.928 / 58.928
     - 58.928 / 58.928
   * - heye_ui, CDR dither (LSB peak to peak)
     - seed noise
     - 0.3526, 3 / 0.2963, 4
     - 0.3429, 3 / 0.3414, 3
     - 0.3233, 3 / 0.3228, 3
   * - jtol_1mhz_uipp, jtol_10mhz_uipp
     - seed noise
     - 0.90, 0.35 / 0.90, 0.35
     - 0.90, 0.35 / 0.90, 0.35
     - 0.90, 0.30 / 0.90, 0.30
   * - veye_model_mv
     - seed noise
     - 264.83 / 264.89
     - 296.73 / 296.81
     - 225.12 / 225.16

The new table sits later than the old by 0.2 to 0.5 ps on average, most at codes 5 to 7 of each group of eight at ss (0.8 to 1.0 ps). At ss seven entries lie 2.01 to 2.19 ps from the old table, over the bound: one clock each at codes 15, 23, 31, 39 and 47 and two at code 62, all later than the old. The four-cycle staircase at ss puts the old table nearer the definition (0.36 ps rms) than the new (0.90 ps rms), so at ss the 2.5-cycle run loses accuracy against the old method. At tt both lie within 1.5 ps of it.

The model's figures were run at seeds 2 to 5 as well, each on the old and the new parameter file of the same corner, with the binaries of the old model bench. Horizontal eye (UI) and dither (LSB peak to peak):

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameters
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - Seed 5
   * - tt
     - old
     - 0.3526, 3
     - 0.3540, 3
     - 0.3531, 3
     - 0.3524, 3
     - 0.1762, 6
   * - tt
     - new
     - 0.2963, 4
     - 0.3531, 3
     - 0.3536, 3
     - 0.2963, 4
     - 0.1757, 6
   * - ss
     - old
     - 0.3429, 3
     - 0.3424, 3
     - 0.3423, 3
     - 0.3425, 3
     - 0.3424, 3
   * - ss
     - new
     - 0.3414, 3
     - 0.3415, 3
     - 0.3417, 3
     - 0.3411, 3
     - 0.3416, 3
   * - ff
     - old
     - 0.3233, 3
     - 0.3230, 3
     - 0.3226, 3
     - 0.2643, 4
     - 0.3232, 3
   * - ff
     - new
     - 0.3228, 3
     - 0.3230, 3
     - 0.3229, 3
     - 0.3231, 3
     - 0.3226, 3

At equal dither the eyes agree within 0.002 UI. The dither took 4 LSB in two tt seeds of the new file and in one ff seed of the old, as the eye's seed-to-seed steps of the earlier comparison did. Training took 58.928 us in every run, and jitter tolerance 0.9 UIpp at 1 MHz in every run and 0.30 to 0.40 UIpp at 10 MHz in both files.

CPU
~~~

.. list-table::
   :header-rows: 1

   * - Table deck, side by side
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - simulated, old / new
     - 472 / 394 ns
     - 472 / 394 ns
     - 472 / 394 ns
   * - ngspice CPU, old / new
     - 253.0 / 197.0 s
     - 238.6 / 196.6 s
     - 248.5 / 214.7 s
   * - ratio
     - 0.78
     - 0.82
     - 0.86
   * - the fit's own Python CPU, new
     - 4.5 s
     - 3.4 s
     - 4.4 s

The model bench printed characterisation_and_build_cpu_s = 508.1, 514.7 and 538.8 for the old and 441.2, 439.6 and 441.5 for the new at tt, ss and ff, each bench alone on a shared machine, one after the other, so those figures are not a side-by-side ratio.

Open
~~~~

The table deck takes 0.78 to 0.86 of the old CPU side by side, short of half. A dwell below 2.5 cycles was not within 2 ps of the old table at tt with any fit tried here, because the response of the first 1.5 ns after a step is not captured well enough for a code held 2 ns to be read from the start of its approach. At ss the 2.5-cycle run misses the 2 ps bound at seven entries by up to 0.19 ps and sits farther from the four-cycle staircase than the old method. The same fit on a run that holds every code three cycles without the lead-in (DWELL_CYCLES = 3, 454 ns) was within 1.31 ps of the old table at tt and 1.50 ps at ss (1.57 ps worst and 0.59 ps rms against the four-cycle staircase at ss), and its ss run took 218.6 CPU s, alone and not side by side; it was not run at ff or through the model bench. A ring core with a faster approach, or a table defined on a shorter staircase agreed with the model, would allow a shorter run.

The method was not taken into the characterisation, because at ss seven entries lay beyond 2 ps of the old table and the run sat farther from the four-cycle staircase than the old method, for a saving of 14 to 22 % of one deck. The phase table is measured as the sections above describe.

Third attempt
-------------

Every characterisation of the model and lane benches verilated the model's two benches, lane_open and lane_closed, side by side with the block runs. The benches read the corner from the parameter file, so the seven characterisations of a sign-off built the same two binaries seven times, and the pytest of ``tests/test_lanemodel.py`` built them once more. ``make deps`` now builds them once into ``build/verilator_model`` (``lanemodel.build_models``), and each characterisation takes them from there.

Method
~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Method now
   * - stamp
     - ``lanemodel.source_digest``, a SHA-256 digest of the Verilator version, its options and the name and bytes of every file in ``model/`` and ``rtl/``, written next to each binary as ``TOP.sha256``
   * - model build
     - ``lanemodel.build`` takes a bench from ``build/verilator_model`` when the present sources give its stamp (``lanemodel.prebuilt``), and otherwise verilates and compiles it in the run folder as before, so an edited or patched source is never run on an old binary. A stamp that is not a digest, or a stamp without its binary, fails the build.
   * - ``make deps``
     - ``build/verilator_model/lane_closed.sha256`` depends on the runtime and on the files in ``model/`` and ``rtl/``, so make builds the benches again after an edit

Every file counts in the digest, not only the listed sources, because the benches include headers (``model/apb_tasks.svh``) that no list names.

Attempts
~~~~~~~~

Both attempts below were run in ``/tmp/char3`` on the shared machine, old beside new, one ngspice thread or one make job each, and timed with ``/usr/bin/time`` (user and system CPU seconds of the whole process).

The staircase fit of the section on the phase table from one staircase fit (its code applied to HEAD) on a run that holds every code three cycles without the lead-in (``DWELL_CYCLES = 3``, 454 ns) was run at ff_1v26_m40c, frequency code 25, on the netlists of that section's old model bench run at ff (schematic blocks with the ring core extracted from its layout), beside today's table deck on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure, today's / staircase fit at three cycles
     - Bound
     - ff_1v26_m40c
   * - table, worst difference
     - 2 ps
     - 1.64 ps (code 24, ck4)
   * - table, rms and mean difference
     -
     - 0.49, +0.14 ps
   * - table INL
     - 0.1 LSB
     - 0.988 / 0.973
   * - worst spacing error
     - 1 ps
     - 15.08 / 15.14 ps
   * - ring_settle_ps
     - 10 %
     - 2881 / 2869
   * - step_shift_ps
     - 10 %
     - -27.60 / -27.67
   * - locked at n = 0 and 4, ring_settle_ns
     - same
     - 1, 7.9 / 1, 7.9
   * - ngspice CPU
     -
     - 258.0 / 244.9 s
   * - the fit's Python CPU
     -
     - 0.2 / 26.7 s
   * - whole process CPU
     -
     - 258.7 / 272.1 s

The fit found a time constant of 3.49 ns, place dead times of 1.01, 0.89, 1.05 and 1.29 ns, -1.07 ns for the steps into a multiple of 8 and +0.36 ns for the step after it, and a residual of 0.33 ps rms. The same fit had been within 1.31 ps of today's table at tt and 1.50 ps at ss, so it is within every table bound at all three corners. It saves 18 of 472 simulated ns, and ngspice took 0.95 of today's CPU. The fit itself took 26.7 CPU s in the run, because NumPy's OpenBLAS ran each small least-squares solve on threads of its own, which spin on a loaded machine. Fitted again from the saved waveform it took 18.4 CPU s in 6.4 s with OpenBLAS's default threads and 4.8 CPU s with ``OPENBLAS_NUM_THREADS=1``. Even with one thread the fit takes back about a third of what the shorter run saves, so the run would cost 0.97 of today's, within the spread of a single pair. The staircase fit was not taken, and the table is measured as before. It was not run through the model bench.

.. list-table::
   :header-rows: 1

   * - Verilator build of both benches
     - CPU
   * - in every characterisation, as before (``lanemodel.build`` of HEAD into a fresh folder)
     - 40.5 s
   * - once in ``make deps`` (``lanemodel.build_models``), beside the above
     - 41.0 s
   * - in every characterisation, taken from ``build/verilator_model``
     - 0.65 s

The model of HEAD's typical-corner parameter file (``tests/cases/model_tt.params``, seed 1, extracted ring) printed the same figures to the last digit on the binaries of both builds, and took 15.6 and 15.8 CPU s. The binaries differ in their bytes, because the build paths are compiled into them.

Comparison
~~~~~~~~~~

The model bench at tt_1v20_27c (``signoff sim signoff/lane.toml model``, ``/tmp/char3/model_tt_new``, schematic blocks with the ring core extracted from its layout) took both benches from ``build/verilator_model`` and wrote a parameter file that is the same bytes as ``tests/cases/model_tt.params``. Its figures at model seed 1 are those of that file's model run: train_us 58.928, heye_ui 0.3529, jtol_1mhz_uipp 0.900, jtol_10mhz_uipp 0.350, veye_model_mv 264.81, inl_lsb 0.936 and a dither of 3 LSB. No ngspice deck changed, so every block figure is as before.

CPU
~~~

.. list-table::
   :header-rows: 1

   * - Builds of both benches in a sign-off
     - Before
     - Now
   * - model and lane benches at three corners, the CTLE fault at tt
     - 7 x 40.5 s
     - 7 x 0.65 s
   * - ``tests/test_lanemodel.py`` (its ``binaries`` fixture)
     - 40.5 s
     - 0.65 s
   * - ``make deps``
     -
     - 41.0 s
   * - all
     - 324 s
     - 46 s

A characterisation saves about 40 CPU s of its 465 to 515, and a sign-off about 280 CPU s. The model bench above printed characterisation_and_build_cpu_s = 393.6, alone on the shared machine, against 441 to 448 in the single runs at tt of the sections above, which is not a side-by-side ratio. ``tests/test_lanemodel.py`` passed in 3.3 CPU s with the binaries taken from ``build/verilator_model``.

Open
~~~~

The characterisation's ngspice runs are as the sections above leave them, 393 CPU s at tt in the model bench above, and the phase table is still about half of that. With the build gone from each characterisation the CI still sits well above 60 % of commit 3e630d9. The cuts of the table that keep its definition are now spent: the three-cycle staircase fit saves 4 % of one deck and its fit takes a third of that back. A shorter table run needs a table defined on fewer readings, agreed with the model.

NumPy's OpenBLAS threads spent three to four times the fit's own CPU on its small solves on the shared machine. Any fit of that kind in the characterisation should run with one BLAS thread.

In a sign-off run on this machine (``/tmp/ci/run2/build/signoff/lane/spec``, read after it was written), the model and the lane bench at tt_1v20_27c ran on cell netlists that differ only in their first comment line and on the same header, and wrote the same parameter file byte for byte. Each corner's characterisation therefore runs twice in a sign-off, about 400 CPU s each time at tt. Sharing it between the two benches is not done here, because the benches and their order are set in ``signoff/lane.toml`` and ``benches/lane.py``.
