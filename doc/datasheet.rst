Surotor receiver lane
=====================

Surotor receives 2.0 Gb/s NRZ data from a line-card channel and delivers it as 8-bit data and edge words at 250 MHz, which its logic widens to 16-bit words at 125 MHz. It is built in IHP SG13G2 1.2 V CMOS with sg13_lv devices, rppd resistors and cap_cmim capacitors, for a supply of 1.14 to 1.26 V and -40 to 125 °C.

The pads are terminated in 100 ohm behind 200 fF of pad and ESD capacitance a side. Two source-degenerated CTLE stages restore the channel's high-frequency loss and drive eight StrongARM slicers, four sampling the data at 0, 90, 180 and 270 degrees of a 500 MHz clock and four sampling the edges between them. Each slicer has a 6-bit sign-magnitude offset trim. The slicers' decisions are retimed into one 500 MHz domain and paired into 8-bit words by two 4:8 demultiplexers.

The eight clock phases come from a four-stage differential CML ring that is injection-locked to a 500 MHz reference. Every ring stage carries injector pairs of both polarities, each with a complementary internal pair, so the stage current never changes with the rotator code. Binary current DACs move the injection from one ring node to the next in eight steps, 64 codes a period, so one code moves all eight phases by 31.25 ps (1/16 UI) together. A 6-bit frequency code of switched capacitors on every ring node centres the ring's free-running frequency on the reference at every corner and temperature. The logic picks the code, calibrates the slicer offsets, and closes a bang-bang CDR on the rotator code (``doc/logic.rst``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - rxp, rxn
     - in
     - line input, AC-coupled on the board
   * - refp, refn
     - in
     - 500 MHz reference, any common mode (high-pass input)
   * - iref
     - in
     - 50 uA bias reference current, pushed into the pin (pin near 0.75 V)
   * - cal
     - in
     - high during offset calibration: CTLE1's tails move to a dummy pair and the slicers see no data
   * - band[1:0], fine[3:0]
     - in
     - ring frequency code 16 band + fine, 0 slowest to 63 fastest (see below)
   * - inj[31:0]
     - in
     - injector counts, 4 bits a ring node (see below)
   * - trim[47:0]
     - in
     - slicer trims, 6 bits a slicer (see below)
   * - data[7:0]
     - out
     - data word on clk250, data[0] the earliest bit
   * - edge[7:0]
     - out
     - edge word on clk250, edge[i] the sample between data[i] and data[i+1]
   * - clk250, clk125
     - out
     - word clock and its half
   * - ref125
     - out
     - reference divided by four
   * - clktrack
     - out
     - tracking ring divided by four, on the same frequency code as the ring, for freq_track
   * - vdd, vss
     - supply
     - 1.2 V and ground

Frequency code
--------------

The frequency code f = 16 band + fine selects a binary-weighted bank of switched cap_cmim on every ring node. A low bit switches its capacitors in, so code 0 is the slowest ring and code 63 the fastest. The code is monotonic at every corner with steps of at most 1.25 %, and spans at least 1.6 to 1 (bench ``ring_free``). Every code is picked with every injector off: the logic counts clk125 over 512 cycles of ref125 and searches the code from the most significant bit, keeping the code whose count lies nearest 512.

The free-running ring slows by about 0.08 % per degree on a fixed code, about 13 % over -40 to 125 °C, which is more than the lock range. A tracking ring, a second ring core and DAC with every injector off and its own replica on the same reference, runs on the same frequency code, and ``clktrack`` is that ring divided by four. At training the logic counts both rings on the picked code and keeps the difference. In traffic it counts the tracking ring, estimates the main ring's residual from the change since training, and steps the code of both rings by one when the estimate leaves the limit in TRACK, moving the rotator code by TRACK.shift on the same clk125 edge (``doc/logic.rst``, freq_track).

Rotator code
------------

Ring nodes m = 0 to 7 are o0p, o1p, o2p, o3p, o0n, o1n, o2n and o3n, at 0 to 315 degrees in steps of 45. Node m is stage m mod 4, positive polarity for m below 4. Field inj[4m+3:4m] is node m's injector count in binary. For code c, with s = c div 8 and n = c mod 8, node s injects 8 - n units and node (s + 1) mod 8 injects n units, and every other node injects none. Each injector's complementary pair carries 15 units minus its count, so a stage always draws N1 + 30 units. The ring DAC has N1 = 14 units of 11.25 uA, so Kmax = 8 / 44 = 0.18 and a stage draws 0.495 mA. A higher code moves every clock phase earlier.

Slicer trims
------------

.. list-table::
   :header-rows: 1

   * - Field
     - Slicer
     - Clock phase (degrees)
   * - trim[5:0]
     - D0
     - 0
   * - trim[11:6]
     - D1
     - 90
   * - trim[17:12]
     - D2
     - 180
   * - trim[23:18]
     - D3
     - 270
   * - trim[29:24]
     - E0
     - 45
   * - trim[35:30]
     - E1
     - 135
   * - trim[41:36]
     - E2
     - 225
   * - trim[47:42]
     - E3
     - 315

Within a field, bit 5 is the sign and bits 4 to 0 the magnitude M. The signed value t is +M with the sign bit low and -M with it high. The decision threshold, the differential input at which the slicer's output changes, moves by t steps.

Ring core layout
----------------

The ring core (``layout/ring_core.py``, ``make layout``) is drawn with the kit's PCells and checked with the kit's KLayout DRC deck and an LVS match by Magic and netgen (``signoff/ring_core.toml``). Its four stages are alike and in the same orientation, placed in the order 0, 3, 1, 2 so that every ring node's track spans three stage pitches. Each pair is interdigitated about its stage's centre, with a dummy finger on the same diffusion at either end whose terminals are all on the pair's tail, and each ring node has its own TopMetal1 sheet over its fixed capacitor and its 63 bank units. Every track has a vss line on either side. The injector lines run the full width, and every stage takes both of them up on either side, the two spines changing places between the two injector rows, so that each ring node couples to injp and to injn alike (ring_core-layout-injector-balance).

.. list-table:: Ring core layout (make extract, Magic, capacitance only)
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 136.5 um x 119.1 um
   * - devices drawn, dummies included
     - 1236
   * - wiring on each ring node, besides its devices
     - 58.0 to 58.9 fF
   * - of which to its own bank's bottom plates
     - 10.0 fF
   * - of which to the other ring nodes, alike for every node
     - 7.2 to 7.4 fF
   * - of which to each injector line
     - 0.58 to 0.71 fF
   * - largest difference of one node's coupling to injp and to injn
     - 0.015 fF
   * - wiring on injp and injn
     - 49.6 and 50.2 fF

The benches simulate Magic's netlist with the parallel fingers of each device joined into one instance (``python3 -m surotor.netlist``, ``make extract``), which leaves 184 instances of the 1236 and keeps every wiring capacitor.

The table below sets the ring's figures on the extracted ring beside those of the last clean-clone CI run on the schematic ring, at commit 07ee02d. That ring had N1 = 2 and the 148 fF fixed capacitor; the drawn ring has N1 = 14 (phase-spacing note of the ring core), the fixed capacitor less the wiring and larger units on the bank's two low bits, so the two columns differ by those changes as well as by the extraction.

.. list-table:: Ring figures, tt / ss / ff, schematic (CI run at 07ee02d) and extracted (CI run at 643ce5e)
   :header-rows: 1

   * - Figure
     - schematic, N1 = 2
     - extracted, N1 = 14
   * - rotator INL over 64 codes (LSB)
     - 0.81 / 0.81 / 0.81
     - 0.91 / 0.80 / 0.98
   * - worst phase spacing over 64 codes (ps)
     - 19.35 / 18.70 / 19.03
     - 16.33 / 15.42 / 15.29
   * - locked spacing at rotator codes 0 and 4 (ps)
     - 16.83 / 17.15 / 18.21
     - 13.70 / 14.89 / 14.10
   * - largest frequency step, -40 and 125 C (%)
     - 1.118 / 1.211 / 1.028
     - 1.166 / 1.243 / 1.082
   * - frequency span, -40 and 125 C
     - 1.669 / 1.725 / 1.608
     - 1.668 / 1.728 / 1.604
   * - pick residual, -40 and 125 C (%)
     - 0.317 / 0.307 / 0.086
     - 0.183 / 0.516 / 0.260
   * - PRBS7 bit errors in 512 compared bits
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - horizontal eye at 1e-12, model (UI)
     - 0.357 / 0.356 / 0.262
     - 0.297 / 0.344 / 0.329
   * - energy at tt (pJ/bit)
     - 7.56
     - 7.53

.. figure:: plots/ring_core_layout.png

   Ring core, drawn by ``scripts/plot_layout.py`` from the GDS that ``layout/ring_core.py`` writes (make layout_png).

Performance
-----------

The tables below are generated by ``scripts/results_tables.py`` (``make results``) from the values and logs of the sign-off run that CI makes, ``signoff run signoff/lane.toml`` from ``make test``, and are not edited by hand. The lane figures are from ngspice with the ring core extracted from its layout (capacitance only, Magic) and every other block from its schematic, with estimated wire loads and the kit's junction areas. The Netlist column is the sign-off's own label, which reads schematic wherever any block of a bench comes from its schematic, so it reads schematic for the benches model, lane, ring_free and ring_lock although the ring core in them is the extracted one, and layout for the ring core's own row. The transistor lane runs at the frequency code, rotator code and trims that the logic found on the model at the same corner, and compares 512 PRBS7 bits (two segments of 256 after 48 bits of settling each) through the channel, the pads and every block, with both aggressors sending. The edge words of the same runs are compared with the sent bits wherever the two bits around an edge are equal, where the edge slicer must agree with both. A run of that length proves no low error rate, and ngspice's devices are silent in transient, so no noise is in these figures. The model figures are estimates of the real-number model with the real logic, on parameters that the model bench takes from block simulations at the same corner, and state the noise and jitter they assume (``doc/model.rst``).

.. include:: results.rst

.. figure:: plots/training_tt.png

   Training from reset on the model with the real logic at tt (bench model, make plots).

.. figure:: plots/bathtub_tt.png

   Bathtub of the model at tt, with and without the stated clock mismatch (bench lane, make plots).

The front-end figures below come from the benches ctle_ac and frontend_eye, run once with ``signoff sim`` at each corner when the front end was designed. They are not part of CI and were not run again after the slicers' trim selection was rebuilt, which changed the load on CTLE2.

.. list-table:: Front end, benches ctle_ac and frontend_eye (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dc gain, pad to slicers (dB)
     - -2.05
     - -2.73
     - -1.62
   * - peak gain (dB) at frequency (GHz)
     - 10.48 at 1.82
     - 9.61 at 1.59
     - 10.78 at 2.09
   * - gain at 1 GHz over dc (dB)
     - 11.10
     - 11.57
     - 10.18
   * - CTLE2 output common mode (V)
     - 0.957
     - 0.889
     - 1.020
   * - vertical eye at CTLE2's output, 300 bits, best phase (mV)
     - 312.7
     - 335.5
     - 269.0
   * - main cursor (mV)
     - 212.1
     - 224.2
     - 195.6
   * - term, CTLE and bias current (mA)
     - 4.55
     - 4.32
     - 4.86

With ``cal`` asserted while PRBS7 arrives at 800 mVppd, 0.71, 0.97 and 0.45 mVpp of data reach the slicer inputs at the typical, slow and fast corners (bench ``calsteer``). CTLE1's input common mode does not move between transmitter common modes of 0 and 1.2 V (bench ``frontend_cm``).
