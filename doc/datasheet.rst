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
   * - vdd, vss
     - supply
     - 1.2 V and ground

Frequency code
--------------

The frequency code f = 16 band + fine selects a binary-weighted bank of switched cap_cmim on every ring node. A low bit switches its capacitors in, so code 0 is the slowest ring and code 63 the fastest. The code is monotonic at every corner with steps of at most 1.25 %, and spans at least 1.6 to 1 (bench ``ring_free``). Every code is picked with every injector off: the logic counts clk125 over 512 cycles of ref125 and searches the code from the most significant bit, keeping the code whose count lies nearest 512.

Rotator code
------------

Ring nodes m = 0 to 7 are o0p, o1p, o2p, o3p, o0n, o1n, o2n and o3n, at 0 to 315 degrees in steps of 45. Node m is stage m mod 4, positive polarity for m below 4. Field inj[4m+3:4m] is node m's injector count in binary. For code c, with s = c div 8 and n = c mod 8, node s injects 8 - n units and node (s + 1) mod 8 injects n units, and every other node injects none. Each injector's complementary pair carries 15 units minus its count, so a stage always draws N1 + 30 units. The ring DAC has N1 = 2, so Kmax = 0.25. A higher code moves every clock phase earlier.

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

Performance
-----------

Figures below are from the schematic in ngspice, with estimated wire loads and the kit's junction areas. None comes from an extracted layout, since no block is drawn yet, and none comes from a model. The lane figures are from the lane bench, ``signoff sim signoff/lane.toml lane`` at each corner, which carries 528 compared PRBS7 bits (three segments of 176 after 64 bits of settling each) through the channel, the pads and every block, with both aggressors sending. A run of that length proves no low error rate, and ngspice's devices are silent in transient, so no noise is in these figures.

.. list-table:: Lane, bench lane (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 2
     - 3
     - 1
   * - rotator code
     - 11
     - 14
     - 8
   * - bit errors in 528 compared
     - 0
     - 0
     - 0
   * - vertical eye at the data slicers (mV)
     - 268.4
     - 305.6
     - 229.2
   * - main cursor at the data slicers (mV)
     - 220.9
     - 233.5
     - 199.4
   * - energy (pJ/bit)
     - 5.81
     - 5.17
     - 6.69
   * - CPU seconds a simulated bit
     - 7.2
     - 7.0
     - 8.4

Block figures come from each block's own bench, named in the block pages (``doc/channel.rst``, ``doc/retiming.rst``, ``doc/budget.rst``) and in the bench files, run with ``signoff sim`` at each corner.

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

.. list-table:: Clock buffers and retiming, benches cml2cmos and retime (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cml2cmos duty cycle at 0.45 V swing (%)
     - 49.84
     - 50.24
     - 49.86
   * - cml2cmos delay, rising (ps)
     - 217
     - 296
     - 153
   * - retime and demultiplexers, wrong bits in 66 words
     - 0
     - 0
     - 0
   * - worst setup or hold gap at a retiming flop (ps)
     - 507
     - 473
     - 509
