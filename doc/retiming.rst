Clock buffers, retiming and dividers
====================================

Each of the eight ring phases reaches its slicer through its own CML-to-CMOS buffer, and a ninth copy turns the replica's reference into a CMOS clock. The slicers' decisions are moved into one 500 MHz domain by the retime block, paired into 8-bit words at 250 MHz by two demultiplexers (data and edges), and presented with clk250 and clk125. All blocks are hand-written SPICE. The buffers are sg13_lv transistors and cap_cmim, and the digital blocks are kit standard cells (sg13g2_dfrbpq_1, sg13g2_inv_1, sg13g2_buf_2, sg13g2_buf_4) used through their transistor netlists. Every figure on this page is from the schematic in ngspice.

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

Retiming
--------

Slicer k is clocked by phase k (ck0 to ck7 at 0 to 315 degrees, 250 ps apart) and holds its decision from its clock-to-q (100 to 300 ps) after the rising edge until the same time after the next one. In time order the slicers are D0 E0 D1 E1 D2 E2 D3 E3 on ck0 to ck7.

Every phase drives one sg13g2_buf_2 inside retime, used or not, so the eight buffer outputs carry equal loads and the slicer clocks keep their spacing. The buffers add about 75 to 120 ps at tt to the retime clocks. Their delay is the same on every phase, and it shifts the first stage by that much against the slicers, which is included in the margins below.

The stages use these rising edges, with times counted from the ck0 edge at which D0 decides (cycle n):

#. D0, E0, D1 and E1 (decided at 0 to 750 ps) are caught by ck6 at 1500 ps.
#. The whole word is caught by the next ck2 at 2500 ps: the first half from the ck6 flops, and D2, E2, D3 and E3 (decided at 1000 to 1750 ps) straight from the slicers. ``rd0..rd3`` and ``re0..re3`` are aligned to the rising edge of ck2 and change about 170 ps after it at tt.
#. Each demux4to8 holds the word on ck0 (``clk500``), 1500 ps after the ck2 edge that launched it.
#. clk250 rises when ``rd``/``re`` carry word n + 1 and the hold flops still carry word n, and each demux registers both words.

clk250 is ck5 divided by two. It rises 1.55 ns (ff), 1.65 ns (tt) or 1.80 ns (ss) after a ck0 edge, on every second ck0 period. Which of the two is chosen at power-up is not defined, and it only decides which pair of 2 ns words forms an 8-bit word. clk125 rises 0.23 to 0.45 ns after clk250 (1.78, 1.96 and 2.24 ns after the same ck0 edge at ff, tt and ss).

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

Neither divider has a reset. The div2 flop has two states and refdiv is a two-bit Johnson counter whose four states all lie on the count, so both run correctly from any power-up state. Edge ``edge[i]`` lies between ``data[i]`` and ``data[i + 1]``, and ``edge[7]`` before the next word's ``data[0]``.

The bench ``benches/retime.sp`` drives the eight phases from pulses with 60 ps edges through 50 ohm, each loaded with 45 fF for its slicer and wire. The slicer outputs are PWL sources through 50 ohm with 60 ps edges. The data slicers carry a PRBS7 stream (x^7 + x^6 + 1) in time order, and the edge slicers an independent one (x^7 + x^3 + 1). Each decision lands at its clock edge plus 100 or 300 ps, alternating, so the fastest change after an edge and the slowest before the next occur within one run. The bench contains retime, both demux4to8 and both div2, with 10 to 30 fF of wire on every net between them. ``benches/retime_check.py`` reads data[7:0] and edge[7:0] at each clk250 edge, finds the offset of each stream within one PRBS period, and counts wrong bits. It also measures setup (last data change to clock edge) and hold (clock edge to next data change) at the pins of every flop, at vdd/2.

.. list-table:: retime bench, schematic, 66 words of 8 data and 8 edge bits
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - wrong bits
     - 0
     - 0
     - 0
   * - edge stream offset against data (bits)
     - 0
     - 0
     - 0
   * - setup, first stage on ck6 (ps)
     - 524
     - 547
     - 509
   * - hold, first stage (ps)
     - 523
     - 495
     - 540
   * - setup, second stage on ck2 (ps)
     - 540
     - 573
     - 521
   * - hold, second stage (ps)
     - 507
     - 473
     - 527
   * - setup, demux hold flops on ck0 (ps)
     - 1304
     - 1237
     - 1356
   * - hold, demux hold flops (ps)
     - 677
     - 742
     - 629
   * - setup, demux outputs on clk250 (ps)
     - 832
     - 874
     - 811
   * - hold, demux outputs (ps)
     - 656
     - 625
     - 675
   * - clk250 after ck0 (ps)
     - 1647
     - 1797
     - 1545
   * - clk125 after ck0 (ps)
     - 1964
     - 2242
     - 1780
   * - retime current (uA)
     - 299
     - 278
     - 324
   * - demux4to8 current, each (uA)
     - 119
     - 112
     - 130
   * - both div2 (uA)
     - 76
     - 70
     - 82

The worst margin is 473 ps. In scratch runs a sg13g2_dfrbpq_1 caught a rising input that arrived 150 ps before the clock at ss (100 ps at tt, 80 ps at ff), and kept its old value when the input fell 20 ps before the clock at ff (40 ps at tt, 60 ps at ss), so its hold time is below zero. More than 320 ps is left beyond the flop's own setup at every corner. The dividers' own feedback has 145 to 277 ps of hold, which is clock-to-q plus an inverter against a hold need below zero.

The edges of clk250 and clk125 move by up to 12 ps from cycle to cycle, because the demux flops' clock pins load the divider by slightly different amounts with their data.

Limits of what was run
----------------------

No mismatch, noise or supply ripple was simulated. The retime bench uses ideal clock edges and PWL slicer outputs, not the cml2cmos copies and slicers, so the common delay of the buffers is not in it. refdiv is run only in the cml2cmos bench, where its period and duty cycle are checked over two periods. The retime bench takes about 30 minutes a corner on one thread: the 40 flops and their buffers are about 1300 PSP devices, and each Newton iteration costs about 13 ms.
