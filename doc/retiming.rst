Clock buffers, retiming and dividers
====================================

Each of the eight ring phases reaches its slicer through its own CML-to-CMOS buffer, and a ninth copy turns the replica's reference into a CMOS clock. The slicers' decisions are moved into one 500 MHz domain by the retime block, paired into 8-bit words at 250 MHz by two demultiplexers (data and edges), and presented with clk250, clk125 and ref125. All blocks are hand-written SPICE of sg13_lv transistors, with cap_cmim in the buffers. The retime and demultiplexer registers are one true single-phase flip-flop (``flop``), and the dividers hold static flip-flops of their own. Every figure on this page is from the schematic in ngspice.

CML-to-CMOS buffer
------------------

Both ring nodes of a phase are used. Each is coupled through 55 fF of cap_cmim into its own inverter, and the two inverter outputs are tied by a cross-coupled pair of a quarter of their strength. The output is taken from the ``inn`` side through two more inverters, three inversions in all, so ``out`` rises when ``inp - inn`` crosses zero upwards. The other side drives a dummy inverter so that both halves carry the same load.

The cross-coupled pair keeps the two halves complementary, so ring common-mode ripple at twice the clock frequency, which a single-ended buffer reads as signal, moves the duty cycle less. In a scratch run of an earlier version, it cut the shift from 30 mV of ripple at 1 GHz by about 40 %. Every ring node is the ``inp`` of one buffer and the ``inn`` of another, so the ring sees eight equal loads either way.

The input gates are biased from a shorted replica of the input inverter through NMOS and PMOS pseudo-resistors of about equal strength. The bias then tracks the inverters' trip point at every corner, and the rectified input swing moves it by at most 5 mV. Self-bias from each inverter's own output was tried first and gave 52 to 53 % duty cycle, because the pseudo-resistor rectified the rail-to-rail output.

.. list-table:: cml2cmos ports
   :header-rows: 1

   * - Port
     - Meaning
   * - inp, inn
     - ring node pair (``inp`` the phase that is wanted), CML, about 0.4 to 0.5 V single-ended swing, AC-coupled inside
   * - out
     - CMOS clock in phase with ``inp - inn``, for the slicer and one retime phase buffer
   * - vdd, vss
     - supply

The bench ``benches/cml2cmos.sp`` drives three copies from trapezoids with 100 ps edges through about 1 kohm of rppd per side, at 0.40, 0.45 and 0.50 V of single-ended swing around 0.9 V. Each output carries a slicer's clock input, a sg13g2_buf_2 with 25 fF behind it, and 30 fF of wire. A fourth copy drives refdiv. Figures are taken after 40 ns, once the gate bias has settled.

.. list-table:: cml2cmos bench, schematic
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - duty cycle at 0.45 V (%)
     - 49.84
     - 50.24
     - 49.86
   * - worst duty error over the three swings (%)
     - 0.18
     - 0.24
     - 0.17
   * - delay, input zero crossing to vdd/2, rising (ps)
     - 217
     - 296
     - 153
   * - delay, falling (ps)
     - 214
     - 301
     - 150
   * - delay change from 0.40 to 0.50 V swing (ps)
     - 30
     - 43
     - 19
   * - output rise, 10 to 90 % (ps)
     - 77
     - 107
     - 56
   * - output fall, 90 to 10 % (ps)
     - 59
     - 82
     - 45
   * - supply current (uA)
     - 92
     - 78
     - 122

The delay depends on the swing, so phases whose ring nodes swing differently are skewed by it (about 4 ps for 10 mV at ss). Nine copies draw about 0.8 mA at tt.

Flip-flops
----------

``flop`` is a positive-edge true single-phase flip-flop without reset, eleven transistors in all. While clk is low, the input stage drives node ``x`` to the inverse of d and node ``y`` is precharged. On the rising edge ``y`` falls if ``x`` is high, the output stage turns ``y`` into ``qb``, and an inverter drives ``qb`` onto q. It is the register of retime and both demux4to8, and the retimer load on each slicer in the slicer benches.

``y`` and ``qb`` are dynamic for part of each cycle, so the flop needs a running clock. At ff, 125 C and 1.14 V, the leakiest corner, an lv nmos leaks about 6 nA per um when off, which moves a 5 fF node by about 2 mV in the 2 ns that the clk250 registers hold. In a transient run at that corner the flop kept its output for 10 ns with the clock stopped high and with it stopped low. When d is low at the edge, ``qb`` dips while ``y`` is still falling, and q shows a glitch of at most 0.16 V that no register reads.

.. list-table:: flop ports
   :header-rows: 1

   * - Port
     - Meaning
   * - d
     - data, 1.4 fF at tt
   * - clk
     - clock, rising edge active, 3.8 fF at tt
   * - q
     - d as it was at the last rising edge of clk
   * - vdd, vss
     - supply

The figures below come from scratch runs of the flop alone, with clk and d driven through 50 ohm with 60 ps edges and q loaded with 45 fF (the heaviest output, a demux4to8 output with its wire to the logic). Setup and hold are the worst over both directions of d. They were run once and are not in CI.

.. list-table:: flop, schematic, scratch runs
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
     - ss, -40 C
     - ff, 125 C, 1.14 V
   * - clock to q, q rising (ps)
     - 168
     - 232
     - 124
     - 219
     - 155
   * - clock to q, q falling (ps)
     - 200
     - 278
     - 150
     - 266
     - 188
   * - setup (ps)
     - 50
     - 63
     - 39
     - 70
     - 38
   * - hold, a rising d (ps)
     - 20
     - 24
     - 17
     - 21
     - 20

A falling d must arrive about as long before the edge as the setup says, and one that arrives later leaves the old value in, so only a rising d has a hold time.

The dividers do not use ``flop``. A divider loop of a dynamic flop had no operating point with its clock held still (note "Dividers with a dynamic flip-flop had no operating point"), and in the lane the ring has not started when the operating point is taken. div2 and refdiv therefore hold static master-slave flip-flops in their own netlists. Each latch has a clocked inverter at its input and a clocked inverter that closes its feedback while it holds, so every node is driven at any clock level and the dividers need no reset and no initial condition. The slave takes the master node directly, so no overlap of clk and its local inverse lets data pass both latches. The divider's own feedback reaches the master through one inverter more than that overlap lasts, and the retime bench measures its hold as ``divider_feedback_hold_ps``. With these dividers the whole lane's operating point was solved in a scratch deck at the five corners of the retime bench, with dynamic gmin stepping as with the kit cells before, and its transient started from there.

Retiming
--------

Slicer k is clocked by phase k (ck0 to ck7 at 0 to 315 degrees, 250 ps apart) and holds its decision from its clock-to-q (100 to 400 ps) after the rising edge until the same time after the next one. In time order the slicers are D0 E0 D1 E1 D2 E2 D3 E3 on ck0 to ck7. The slicer_trim bench gives 338 ps of clock-to-q with 5 mV of input at ss, and a scratch run gave 125 ps with 200 mV at ff.

Every phase drives the same input inverter inside retime, used or not, so the eight cml2cmos outputs carry equal loads and the slicer clocks keep their spacing. The inverter is sized as the input of the sg13g2_buf_2 it replaces, so the cml2cmos bench's load still stands for it. ck0, ck2, ck5 and ck6 go on through a second inverter to ``clk500``, ``late``, ``clkdiv`` and ``early``. The buffers add 93 ps (ff) to 168 ps (ss) to the retime clocks. Their delay is the same on every phase, and it shifts the first stage by that much against the slicers, which is included in the margins below.

The stages use these rising edges, with times counted from the ck0 edge at which D0 decides (cycle n):

#. D0, E0, D1 and E1 (decided at 0 to 750 ps) are caught by ck6 at 1500 ps.
#. The whole word is caught by the next ck2 at 2500 ps: the first half from the ck6 flops, and D2, E2, D3 and E3 (decided at 1000 to 1750 ps) straight from the slicers. ``rd0..rd3`` and ``re0..re3`` are aligned to the rising edge of ck2 and change 110 ps (ff) to 204 ps (ss) after the buffered edge.
#. Each demux4to8 holds the word on ck0 (``clk500``), 1500 ps after the ck2 edge that launched it.
#. clk250 rises when ``rd``/``re`` carry word n + 1 and the hold flops still carry word n, and each demux registers both words.

clk250 is ck5 divided by two. It rises 1.51 ns (ff) to 1.75 ns (ss) after a ck0 edge, on every second ck0 period. Which of the two is chosen at power-up is not defined, and it only decides which pair of 2 ns words forms an 8-bit word. clk125 is clk250 divided by two, and ref125 the reference's cml2cmos output divided by four.

.. list-table:: retime ports
   :header-rows: 1

   * - Port
     - Meaning
   * - d0..d3, e0..e3
     - slicer outputs ``q`` of D0..D3 and E0..E3
   * - ck0..ck7
     - cml2cmos outputs of the eight phases, 0 to 315 degrees; ck0 clocks D0, ck1 E0, and so on to ck7 for E3
   * - rd0..rd3, re0..re3
     - the retimed word, data and edges in time order, aligned to the rising edge of ck2
   * - clk500
     - ck0 after its phase buffer, the ``clk500`` of both demux4to8
   * - clkdiv
     - ck5 after its phase buffer, the clock of the div2 that makes clk250
   * - vdd, vss
     - supply

.. list-table:: demux4to8, div2 and refdiv ports
   :header-rows: 1

   * - Block
     - Port
     - Meaning
   * - demux4to8
     - in0..in3
     - ``rd0..rd3`` (data instance) or ``re0..re3`` (edge instance)
   * - demux4to8
     - clk500, clk250
     - retime's ``clk500``, and clk250
   * - demux4to8
     - out0..out7
     - out0..out3 the earlier 2 ns word, out4..out7 the next, out0 earliest; ``data[7:0]`` or ``edge[7:0]``
   * - div2
     - clk, out
     - clock in and clock divided by two; instanced for retime's ``clkdiv`` to clk250 and for clk250 to clk125
   * - refdiv
     - clk, out
     - the reference's cml2cmos output and ref125

The div2 flop has two states and refdiv is a two-bit Johnson counter whose four states all lie on the count, so both run correctly from any power-up state. Edge ``edge[i]`` lies between ``data[i]`` and ``data[i + 1]``, and ``edge[7]`` before the next word's ``data[0]``.

Loads in the lane
-----------------

The lane netlist carries estimated wire loads on the nets between these blocks and on their outputs, and none inside the blocks.

.. list-table:: estimated loads in the lane
   :header-rows: 1

   * - Nets
     - Load (fF)
     - Basis
   * - d0..d3, e0..e3, rd0..rd3, re0..re3, clkdiv, ckref
     - 10
     - short wire between neighbouring blocks
   * - clk500, clk250
     - 20
     - wire to sixteen flops in two blocks
   * - data[7:0], edge[7:0]
     - 35
     - 200 um of signal wire at 0.173 fF/um, the flow platform's signal wire capacitance
   * - clk250, clk125, ref125
     - 45 more
     - the logic's clock tree: an sg13g2_buf_16 at its root (17 fF at the input, typical Liberty), 200 um away at the platform's 0.145 fF/um of clock wire

The root buffer is the largest one the tree builder can place, so the estimate holds for the 40 registers on clk250 as well as for the few hundred on clk125. clk250 carries about 130 fF in all, with sixteen flop clocks.

Retime bench
------------

The bench ``benches/retime.sp`` drives the eight phases and the reference from pulses with 60 ps edges through 50 ohm, each phase loaded with 45 fF for its slicer and wire. The slicer outputs are PWL sources through 50 ohm with 60 ps edges, written by ``python3 -m surotor.retiming benches/retime.sp 141``. The data slicers carry a PRBS7 stream (x^7 + x^6 + 1) in time order, and the edge slicers an independent one (x^7 + x^3 + 1). Each decision lands at its clock edge plus 100 or 400 ps, alternating, so the fastest change after an edge and the slowest before the next occur within one run. The bench contains retime, both demux4to8, both div2 and refdiv with the loads of the lane, and a 5 fF register input on every output. ``benches/retime_check.py`` reads data[7:0] and edge[7:0] at each clk250 edge, finds the offset of each stream within one PRBS period, and counts wrong bits. It measures setup (last data change to clock edge) and hold (clock edge to next data change) at the pins of every flop at vdd/2, checks that clk250, clk125 and ref125 divide their clocks by 2, 2 and 4, and prints the delays and the word latency that the lane model takes. Each corner below was run once with ``signoff sim``. No row names this bench, so CI does not run it.

.. list-table:: retime bench, schematic, 66 words of 8 data and 8 edge bits
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
     - ss, -40 C
     - ff, 125 C, 1.14 V
   * - wrong bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - edge stream offset against data (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - setup, first stage on ck6 (ps)
     - 430
     - 456
     - 413
     - 453
     - 425
   * - hold, first stage (ps)
     - 515
     - 484
     - 535
     - 490
     - 521
   * - setup, second stage on ck2 (ps)
     - 447
     - 482
     - 425
     - 474
     - 442
   * - hold, second stage (ps)
     - 499
     - 462
     - 522
     - 469
     - 504
   * - setup, demux hold flops on ck0 (ps)
     - 1351
     - 1295
     - 1382
     - 1284
     - 1361
   * - hold, demux hold flops (ps)
     - 593
     - 630
     - 570
     - 630
     - 587
   * - setup, demux outputs on clk250 (ps)
     - 837
     - 880
     - 803
     - 863
     - 834
   * - hold, demux outputs (ps)
     - 619
     - 564
     - 648
     - 580
     - 618
   * - hold, divider feedback (ps)
     - 118
     - 167
     - 84
     - 159
     - 108
   * - clk250 after ck0 (ps)
     - 1610
     - 1751
     - 1513
     - 1731
     - 1581
   * - retime current (uA)
     - 165
     - 154
     - 179
     - 152
     - 165
   * - demux4to8 current, each (uA)
     - 57
     - 54
     - 61
     - 53
     - 58
   * - both div2 and refdiv (uA)
     - 86
     - 80
     - 92
     - 80
     - 84

The worst margin is 413 ps of setup, at ff. Against the flop's own setup of at most 70 ps and hold of at most 24 ps, more than 340 ps is left at every corner. The edges of clk250 and clk125 move by up to 12 ps from cycle to cycle, because the demux flops' clock pins load the divider by slightly different amounts with their data.

Word latency
------------

The word latency runs from the ck0 edge at which D0 decides ``data[0]`` to the clk250 edge at which the demultiplexer registers the word. The outputs change one output delay later, and the logic registers the word on the next clk250 edge, one cycle (4000 ps) after the latency. ``data[i]`` was decided 500 i ps after ``data[0]``, and ``edge[i]`` 250 ps after ``data[i]``, so their latencies are shorter by those amounts. The divider delays are those of both edges of the divided clock, averaged, after the rising edge of its input.

.. list-table:: latency and delays for the lane model, retime bench, schematic
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
     - ss, -40 C
     - ff, 125 C, 1.14 V
   * - word latency (ps)
     - 5610
     - 5751
     - 5513
     - 5731
     - 5581
   * - word latency (clk250 cycles)
     - 1.402
     - 1.438
     - 1.378
     - 1.433
     - 1.395
   * - output delay after clk250, mean (ps)
     - 209
     - 298
     - 150
     - 296
     - 186
   * - output delay after clk250, largest (ps)
     - 230
     - 324
     - 165
     - 325
     - 207
   * - clk250 after ck5 (ps)
     - 380
     - 531
     - 278
     - 511
     - 349
   * - clk125 after clk250 (ps)
     - 291
     - 415
     - 207
     - 410
     - 260
   * - ref125 after the reference's cml2cmos output (ps)
     - 262
     - 366
     - 192
     - 353
     - 241

Simulation cost
---------------

The four blocks as used in the lane (retime, two demux4to8, two div2 and refdiv) hold 518 PSP devices, against 1330 with the kit cells. A scratch deck of the retime bench's stimulus and loads, 60 ns at tt with the lane's 20 ps step limit on one thread, took 66 CPU seconds (0.55 CPU seconds a simulated bit) with these blocks and 174 CPU seconds (1.45) with the kit cells. A scratch run of the whole lane for 30 ns at tt, with the slicers' kit trim gates still in, took 124 CPU seconds against 190 with the kit cells, the operating point included.

Limits of what was run
----------------------

No mismatch, noise or supply ripple was simulated. The retime bench uses ideal clock edges and PWL slicer outputs, not the cml2cmos copies and slicers, so the common delay of the cml2cmos buffers is not in it. The retime bench takes 4 to 6.5 CPU minutes a corner on one thread, and 12 at ss and -40 C.
