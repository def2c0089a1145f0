Surotor receiver lane
=====================

Surotor receives 2.0 Gb/s NRZ data from a line-card channel and delivers it as 8-bit data and edge words at 250 MHz. It is built in IHP SG13G2 1.2 V CMOS with sg13_lv devices, rppd resistors and cap_cmim capacitors, for a supply of 1.14 to 1.26 V and -40 to 125 °C.

The pads are terminated in 100 ohm behind 200 fF of pad and ESD capacitance a side. Two source-degenerated CTLE stages restore the channel's high-frequency loss and drive eight StrongARM slicers, four sampling the data at 0, 90, 180 and 270 degrees of a 500 MHz clock and four sampling the edges between them. Each slicer has a 6-bit sign-magnitude offset trim. The slicers' decisions are retimed into one 500 MHz domain and paired into 8-bit words by two 4:8 demultiplexers.

The eight clock phases come from a four-stage differential CML ring that is injection-locked to a 500 MHz reference. Every ring stage carries injector pairs of both polarities, each with a complementary internal pair, so the stage current never changes with the rotator code. Binary current DACs move the injection from one ring node to the next in eight steps, 64 codes a period, so one code moves all eight phases by 31.25 ps (1/16 UI) together. A 2-bit band code centres the ring's free-running frequency on the reference at each corner.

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
   * - band[1:0]
     - in
     - ring band, 0 slowest to 3 fastest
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

PERFORMANCE
