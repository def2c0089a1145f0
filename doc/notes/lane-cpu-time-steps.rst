Lane time points set by the sources' corners
============================================

The lane bench printed 2.70 CPU seconds a simulated bit at tt in the clean-clone CI run at commit 643ce5e, against a plan of 1.2. Its first segment at tt, cut to 132 simulated bits (40 settling, 60 compared, 32 tail) and run alone on one thread at the codes of the tt run (frequency 45, rotator 59, every trim 0), took 4652 time points over its 67 ns and 20395 Newton iterations (``rusage all``). That is 69 points a nanosecond where the 20 ps step limit alone gives 50, at 4.4 iterations a point, and half the accepted steps were shorter than the limit. Device evaluation took 210 of its 244 CPU seconds.

Cause
-----

Every corner of a PWL source is a breakpoint. ngspice ends a step exactly on it, restarts there at first order with a tenth of the smaller of its last step and the distance to the next corner, and then doubles the step back up to the limit. The three transmitters and the reference put 7.9 corners into every nanosecond (the p and n sides of a source share their corners), and they added about 2.2 time points each. Without the corners, nine steps in ten run at the 20 ps limit.

Fix
---

The lane deck drives the three transmitters and the reference from ngspice B sources, ``v = pwl(time, ...)``, which hold exactly the corners and levels of the PWL sources behind the same 50 ohm resistors, so the 800 mVppd swing, the 60 ps data edges and the 100 ps reference edges are unchanged. A B source sets no breakpoints. Its ``pwl()`` carries its last segment on past the end, so each waveform holds its last level for another second. Sources whose corners fall off the victim's bit times add no time points in this form. In a deck of the channel alone into 50 ohm a side, 80 bits at the 20 ps limit, the B source's node took the waveform's value at every time point within 5 uV, and the differential voltage at the receiver stayed within 2.2 mV of the PWL deck's, both decks being about 2 mV rms off a 2 ps run. The front-end characterisation keeps its PWL sources, because its victim also carries the ac analysis, which a B source does not take.

The bench prints ngspice's counts of its lane segments as ``lane_time_points_per_ns`` and ``lane_iterations_per_point``.

Measured on the cut of the first segment at tt, the first two rows side by side on one core each. The other rows give ngspice's counts only, since the machine's load moved the CPU seconds of one deck by up to half between runs. The sine-shaped edges keep the PWL's crossings and 10 to 90 % times.

=====================================  ===========  ========  =================  ==================  =====
Deck                                   time points  rejected  Newton iterations  iterations a point  CPU s
=====================================  ===========  ========  =================  ==================  =====
PWL sources, 20 ps limit (before)      4652         212       20395              4.38                244.1
B sources, 20 ps limit (after)         3509         99        16702              4.76                196.4
B sources, sine-shaped edges of 60 ps  3502         97        16686              4.76
B sources, 19 ps limit                 3671         91        17315              4.72
B sources, 40 ps limit                 3541         835       17813              5.03
B sources, trtol 14                    3367         5         16191              4.81
B sources, reltol 2e-3                 3367         5         15861              4.71
B sources, gear integration            5203         1156      23085              4.44
PWL sources, 5 ps limit                14326        0         48710              3.40
=====================================  ===========  ========  =================  ==================  =====

Against the PWL deck on the same 60 bits, the B-source deck decided every data and edge word the same, its slicer samples moved by at most 1.48 mV (0.69 mV rms), and the vertical eye, main cursor and energy by -0.4, +0.1 and +0.002 %. Most of that is the ring's phase. At the 20 ps limit the data clocks lag those of the 5 ps deck by 3.0 ps with the PWL sources and 3.4 ps with the B sources, which lost the short steps around the corners, and the 19 ps limit brings the samples back to within 1.14 mV at 4 % more iterations. Both 20 ps decks are further from the 5 ps deck (2.9 and 3.5 mV rms, vertical eye 320.2 and 319.0 against 327.5 mV) than from each other.

The other levers were measured and not taken. A 40 ps limit let the truncation error reject a quarter of the points and doubled the ring's lag, and gear integration took more points and lagged 8.4 ps. A trtol of 14 or a reltol of 2e-3 saved 3 and 5 % of the iterations with the same steps. Ten times looser tolerances (reltol 1e-2, vntol 100 uV, abstol 1 nA) left 4.3 iterations a point against 4.7 on a 39 ns cut, and driving the control lines and the supply through 1 ohm and 1 mohm instead of ideal sources moved the iterations by under 1 %, so neither a tolerance nor a branch current holds them up. The clock path alone, from the reference run's phase-table deck, takes 3.95 iterations a point at 20 ps and 3.06 at 5 ps, and its clocks lag the 5 ps run by 3.1 ps at 20 ps and 9.5 ps at 40 ps, so the 20 ps limit stays for the ring's phase.

The whole first segment (328 bits) was run before and after the change side by side, one core each. The PWL deck took 11453 points and 50386 iterations in 915.1 CPU seconds (2.79 a bit), the B-source deck 8652 points and 41232 iterations in 748.3 (2.28 a bit), 0.82 of the CPU. Every word was the same, with no bit or edge-word error, the slicer samples within 1.71 mV (0.67 mV rms), the vertical eye at -0.12 %, the main cursor at +0.11 % and the energy at +0.008 %.

The lane bench with the change was run once at each corner with ``signoff sim signoff/lane.toml lane`` on the tree of commit 3e630d9 (ring core extracted, every other block schematic). The tt column before is the same command without the change, and the ss and ff columns before are the clean-clone CI run at commit 643ce5e, whose design is the same, as its result tables print them. Each corner trained to the same codes as before.

===============================  =========  ========  =========  ========  =========  ========
Figure                           tt before  tt after  ss before  ss after  ff before  ff after
===============================  =========  ========  =========  ========  =========  ========
bit errors (512 compared)        0          0         0          0         0          0
edge word errors (253 compared)  0          0         0          0         0          0
vertical eye (mV)                263.60     263.46    309.9      309.60    220.4      220.33
main cursor (mV)                 221.52     221.77    232.1      232.26    197.8      199.47
model against transistors (%)    1.92       1.98      1.37       1.27      6.86       6.89
energy (pJ/bit)                  7.526      7.526     6.49       6.486     8.97       8.974
time points a nanosecond                    52.50                52.36                53.20
Newton iterations a point                   4.766                4.506                5.171
CPU seconds a simulated bit      2.101      2.453     2.56       2.214     3.06       2.302
===============================  =========  ========  =========  ========  =========  ========

The vertical eye moved by at most 0.10 % and the main cursor by at most 0.84 % (ff). The CPU figures of these runs measure the machine's load more than the change. The two tt runs were made 90 minutes apart on a machine shared with other jobs, and the second spent 19.4 ms a Newton iteration where the side-by-side segments spent 18.1 ms and the first about 13.7 ms (taking twice the first segment's 50386 iterations). The side-by-side ratio of 0.82 is the change's. The lane stays above its plan of 1.2 CPU seconds a bit, since what is left is the 20 ps limit's 50 points a nanosecond at 4.8 iterations each.

Ring pull-in during the settling bits
-------------------------------------

With B sources, the lane bench at tt of commit 07a2582 (``signoff sim signoff/lane.toml lane --corner tt_1v20_27c``, ring core extracted, every other block schematic) printed 1.251 CPU seconds a simulated bit over 656 simulated bits, 52.50 time points a nanosecond and 4.766 Newton iterations a point. Its data clock ck0 was still 16.2 ps from its final phase at the first compared bit (21 ns) and came within 2 ps of it only at 27 ns.

Where the Newton iterations go was measured on cuts of the first segment at tt (codes 45 and 59, every trim 0, 20 settling and 20 compared bits, 21 ns), one thread each.

=====================================  ===========  =================  ==================
Cut of the lane deck                   time points  Newton iterations  iterations a point
=====================================  ===========  =================  ==================
as the bench runs it                   1113         5227               4.70
transmitters held at a static one      1058         4905               4.64
reference held at its common mode      1111         4389               3.95
=====================================  ===========  =================  ==================

The data add almost nothing, and the reference's edges, through the clock path's input and the injectors, add 0.75 iterations to every point. The PSP devices are OSDI models, which start each time point's iteration from the last point's solution. ``version -f`` of the ngspice 45 on this machine lists its predictor, but in ngspice's source the predicted solution is overwritten when the matrix is loaded, and only the simulator's built-in models extrapolate their own terminal voltages. The kit's PSP 103.6 Verilog-A source holds no ``$limit`` either, so no device asks for an iteration by limiting. No option of the simulator therefore moves the start of a time point's iteration, and none was taken.

Cause
~~~~~

The ring does not oscillate until the reference's first rising crossing, which starts it about half a period from the phase that it locks to, and injection then pulls it in with a time constant of about 2.9 ns (``ring_settle_ps`` of the tt parameter file is 2887). Shifting the reference and the transmitters together by 1.058 ns shifted every ck0 edge of a 30 ns cut by exactly 1.058 ns, so the start follows the reference's first edge and not the operating point. Cuts with the ss and ff corners' model sections, at the codes of the clean-clone CI run at commit 643ce5e, were still 45 ps from lock at 19.4 ns (ss) and 21 ps at 21.0 ns (ff).

Fix
~~~

The lane deck's reference makes its first rising crossing off its grid, 3.2 ns after its start at 0.4 ns, and joins the grid at the next falling crossing (5.4 ns). From there on it is the old deck's reference, with the same 100 ps edges behind the same 50 ohm. The ring is then within about 40 ps of its lock phase from its third rising edge on. A kick one period earlier (1.2 ns) starts the ring as close, but the dividers then count one ring cycle fewer before the data and frame every word 4 bits earlier (latency 14 bits against 18 at tt, every bit still right), so the kick is a period later and frames the same words as before.

Each segment settles for 24 bits in place of 40 and sends the PRBS from 16 bits before its first compared bit, so the compared bits stay the stream's bits 40 to 551, which the model's eye run compares with its own 40 settling and 32 tail bits as before. The tail is 24 bits in place of 32, since a word leaves the lane 18 bits after its bit arrives. The bench prints ``lane_clock_drift_ps``, the largest distance of ck0's rising edges over the compared bits from the phase of its last edge, wrapped to half a period.

The kick was tried on cuts of 30 to 40 bits. The error is ck0's phase against the reference grid minus its lock phase, which the longest run at the same codes gives.

=================  =========  =====================================  ===================
Corner, codes      kick (ns)  error at ck0's third rising edge (ps)  error at 13 ns (ps)
=================  =========  =====================================  ===================
tt, 45 and 59      none       +844                                   +188
tt, 45 and 59      1.058      -92                                    -15
tt, 45 and 59      3.145      -37                                    -13
tt, 45 and 59      3.2        -5 (bench run)                         -7 (bench run)
tt, 45 and 6       none       +881                                   +416
tt, 45 and 6       1.0        -144                                   -20
tt, 45 and 6       3.145      -34                                    -11
ss, 62 and 2       none       -895                                   -225
ss, 62 and 2       1.2        +26                                    0
ss, 62 and 2       3.2        +25 (bench run)                        -2 (bench run)
ff, 25 and 6       none       +787                                   +160
ff, 25 and 6       1.2        -27                                    -6
ff, 25 and 6       3.2        -28 (bench run)                        -8 (bench run)
=================  =========  =====================================  ===================

The kicked cuts also took 2 to 5 % fewer Newton iterations over the same settling time.

The first segment at tt, commit 07a2582's deck and the new one, was run side by side on one thread each (the decks that the tt bench runs wrote, with ``/usr/bin/time``). The old deck took 407.6 CPU seconds over 328 bits with 8652 time points and 41232 Newton iterations, the new one 385.7 over 304 bits with 8019 and 37859, which is 0.946 of the CPU and 0.918 of the iterations. A simulated bit cost 1.243 and 1.269 CPU seconds, since the netlist parsing and the operating point (about 10 s a segment) are spread over fewer bits.

The lane bench was run with the change at each corner (``signoff sim signoff/lane.toml lane --corner CORNER``, ring core extracted, every other block schematic) and trained to the same codes as before (45 and 59 at tt, 62 and 2 at ss, 25 and 6 at ff, every trim 0). The tt columns before are the same command on the tree of commit 07a2582. The ss and ff columns before are that tree's two lane segments (its ``lane_segment``), run outside the bench at the codes of the corner's bench run and read as the bench reads them, with the model's eye of that run, which is the same for both decks. The CPU figures are the bench's own and were not taken side by side.

==================================  =========  ========  =========  ========  =========  ========
Figure                              tt before  tt after  ss before  ss after  ff before  ff after
==================================  =========  ========  =========  ========  =========  ========
bit errors (512 compared)           0          0         0          0         0          0
edge word errors (253 compared)     0          0         0          0         0          0
vertical eye (mV)                   263.46     263.42    309.60     310.10    220.33     221.22
main cursor (mV)                    221.77     221.78    232.26     232.31    199.47     199.56
model against transistors (%)       1.99       2.00      1.72       1.87      6.89       6.46
energy (pJ/bit)                     7.526      7.526     6.486      6.486     8.974      8.974
word latency (bits)                 18         18        14         18        11         11
ck0 drift, compared bits (ps)       16.2       7.6       32.0       6.3       10.6       7.6
bits simulated                      656        608       656        608       656        608
time points a nanosecond            52.50      52.44     52.36      52.39     53.20      53.08
Newton iterations a point           4.766      4.720     4.506      4.472     5.171      5.109
CPU seconds a simulated bit         1.251      1.195     1.157      1.230     1.271      1.391
==================================  =========  ========  =========  ========  =========  ========

Every data bit and every compared edge bit was decided the same. The slicer samples moved by up to 7.6 mV in the first 32 compared bits and by 0.8 to 1.2 mV rms over all. At tt and ss the difference fades over the first 64 bits as the old deck's ring finishes its pull-in. At ff about 1.5 mV stays, since the ring's phase wanders by 1 to 2 ps in both decks and the new deck samples each bit 8 ns earlier in its run. Edge decisions between two unequal bits, which are not compared, flipped once at tt, once at ss and four times at ff. At tt and ff the words are framed as before. At ss the old deck's ring slipped half a cycle the other way while it pulled in, so the new deck's dividers frame every word 4 bits later than the old (latency 18 bits against 14), with the same bits in the same order.

The vertical eye moved by at most 0.40 % (ff), the main cursor by at most 0.04 % and the energy by at most 0.002 %, and the clock's drift over the compared bits is a fifth to three quarters of what it was. The CPU figures of single runs follow the machine's load, which put one Newton iteration of the lane at 9.2 to 10.4 ms in these runs. The side-by-side ratio of 0.946 is the change's, and it leaves the lane at about 1.2 CPU seconds a simulated bit, since the time points (the 20 ps limit) and the Newton iterations a point are unchanged.

Third attempt
-------------

The reference held at its common mode had cut the Newton iterations of a 21 ns cut from 4.70 to 3.95 a point, which was read as the cost of the reference's edges. Counted point by point, the reference's edges cost no measurable iterations, and no change was taken.

Iterations at each time point were counted on cuts of the first segment at tt (codes 45 and 59, every trim 0, 20 settling and 20 compared bits, 21 ns, one thread each) by a control loop that stops the transient after every accepted point (``stop when time > 1e-12``, then ``resume`` and ``rusage traniter``). The stops moved the whole cut's counts by under 1 % (1105 points and 4853 iterations against 1098 and 4876 without them). The bench's cut takes 4.44 iterations a point over its 21 ns, fewer than the 4.70 above, because its ring now idles until the reference's kick at 3.6 ns.

=================================  =====================  ======  ======  =======  ========  ========
Cut of the lane deck               ck0's first edge (ns)  0-3 ns  3-8 ns  8-12 ns  12-16 ns  16-21 ns
=================================  =====================  ======  ======  =======  ========  ========
as the bench runs it               4.12                   2.74    4.64    4.98     4.88      4.92
reference held at its common mode  10.88                  2.74    3.34    3.95     4.99      4.91
reference held from 8.4 ns on      4.12                   2.74    4.64    4.97     4.91      4.86
=================================  =====================  ======  ======  =======  ========  ========

The columns after the first give Newton iterations a point. With the reference held, the ring did not oscillate until 10.88 ns, where it started by itself, so the held cut had run without its clocks for half its length. Once the ring runs, it takes the same 4.9 iterations a point with or without the reference. The third cut holds the reference at its common mode from its rising crossing at 8.4 ns, so that the ring free-runs (at a 2041 ps period) with the same start as the bench's deck, and it takes as many iterations as the bench's deck over the same times. Sorted by their phase within the reference period, the points of the bench's cut after 6 ns took 4.62 to 5.47 iterations in every 100 ps bin, and the bins holding the reference's edges took 4.67 and 4.62. The iterations a point therefore come from the ring, its buffers and the clocked slicers and logic, which no form of the reference source changes.

A smooth reference was tried nonetheless. Each edge of the kicked reference was made a tanh step, ``tanh(a (time - crossing))`` with a = 2 atanh(0.8) / 100 ps, summed over the crossings in one B-source expression, so the crossings and the 10 to 90 % time (99.9 ps of the open-circuit waveform) are the linear edge's and no derivative has a corner. The two cuts were run side by side, one thread each.

=====================  ===========  ========  =================  =====
Reference edges        time points  rejected  Newton iterations  CPU s
=====================  ===========  ========  =================  =====
linear (the bench's)   1098         26        4876               55.9
tanh                   1096         23        4860               57.7
=====================  ===========  ========  =================  =====

The tanh edges saved 0.3 % of the iterations and no CPU, and they moved ck0's first edges by -17 ps, since the tanh's tails start the ring earlier, which faded to +1.4 ps at 20 ns. They were not taken.

Settling bits
~~~~~~~~~~~~~

With 16 settling bits in place of 24, every segment would simulate 296 bits in place of 304. Cuts of 16 settling and 64 compared bits (41 ns) were run at each corner with that corner's model sections and supply, at the codes of the note's bench runs (45 and 59 at tt, 62 and 2 at ss, 25 and 6 at ff, every trim 0). The error is the phase of ck0's first rising edge after the first compared bit against the phase of its last edge (about 40.9 ns), wrapped to half a period.

=============================  ==============  ===============  ===============  ===============
Corner, reference start        16 bits (9 ns)  24 bits (13 ns)  edge near 23 ns  edge near 37 ns
=============================  ==============  ===============  ===============  ===============
tt, the bench's                -7.3            -6.9             -3.0             -0.5
ss, the bench's                +5.9            -3.6             -3.0             -0.6
ff, the bench's                -13.5           -6.9             -2.8             -0.6
tt, held at common mode first  +10.7           -1.7             -2.3             -0.5
ss, held at common mode first  +59.8           +14.9            -1.6             -0.5
=============================  ==============  ===============  ===============  ===============

Errors are in ps, and the ff columns' edges fall at 10.94 and 14.94 ns. Neither 16 nor 24 settling bits hold ck0 within 2 ps of its lock phase at any corner. After the fast pull-in, the ring's phase creeps by 3 to 7 ps over the next 20 ns and still moved by about 0.5 ps between the cuts' last two edges, so the lock phase from the last edge understates the errors a little. The replica's high-pass input was a candidate, since the operating point charges its capacitors with the reference at its low level. A reference held at its common mode until half a period before its first rising crossing, where it falls to its low level (the last two rows), left the creep in place and slowed the pull-in at ss, so the creep does not come from the reference's start either. The settling stays at 24 bits, since 16 would save under 3 % of the bits at about twice the phase error at the first compared bit (ff).

The lane bench was not run with any of these changes, because none of them saved CPU on the cuts. The lane's CPU is set by its 52 time points a nanosecond (the 20 ps limit) at 4.9 Newton iterations a point while the ring runs, and the reference source holds no part of it.
