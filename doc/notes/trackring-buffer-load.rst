Buffer loads on the tracking ring's nodes
=========================================

Every main-ring node drives the inputs of two cml2cmos buffers. The tracking ring has one buffer, on o0p and o0n, so seven bufferload cells stand in for the other fourteen inputs, and an eighth takes the place of the reference buffer on the tracking ring's replica. A buffer's input draws 0.2 mA through its first stage and bias, which a load does not need.

A scratch ac run at 500 MHz drove a cml2cmos differentially at the ring's common mode (vdd - 0.23 V), 0.5 V of amplitude a side, and read each input's capacitance and conductance. Candidates for the load were driven the same way. Capacitance in fF:

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - cml2cmos input
     - cmim of 2.4 um alone
     - coupling, inverted PMOS gate, pseudo-resistor to vss
     - bufferload (kept)
   * - tt, -40 C
     - 9.77
     - 9.02
     - 11.53
     - 9.92
   * - tt, 27 C
     - 8.82
     - 9.02
     - 10.02
     - 9.11
   * - tt, 125 C
     - 8.07
     - 9.03
     - 8.93
     - 8.45
   * - ss, -40 C
     - 8.88
     - 9.89
     - 10.41
     - 9.14
   * - ss, 125 C
     - 7.67
     - 9.89
     - 8.54
     - 8.14
   * - ff, -40 C
     - 10.71
     - 8.16
     - 12.56
     - 10.77
   * - ff, 125 C
     - 8.48
     - 8.16
     - 9.32
     - 8.78

Most of the buffer's load and its change with temperature come from the pseudo-resistor behind the input capacitor, which conducts about 39 uS at -40 C and 21 uS at 125 C at tt. A fixed capacitor cannot follow that. Its 1.7 fF of difference over temperature on each of fourteen inputs is about 3 fF a node, which at the bank's step near code 63 (1.1 % for a 4.8 fF unit) is an estimated 0.7 % of the tracking ring against the main ring. A pseudo-resistor to vss is biased 0.28 V further on than the buffer's and overshoots.

bufferload keeps the buffer's coupling capacitors, its gate bias (two rppd and a PMOS diode, about 10 uA) and its pseudo-resistors, and holds the gates of two PMOS of the first pair's size inverted with source and drain on vdd, which carries no current. Its conductance follows the buffer's within 1.3 uS at every corner and temperature. Its capacitance is 0.06 to 0.47 fF above the buffer's, and falls by 0.21 to 0.24 fF less than the buffer's from -40 to 125 C. A gate of 1.8 um, tried for the offset, read 1.4 to 1.75 fF below the buffer and was dropped, since only the change over temperature reaches the tracker.

With these loads and trackbias, the tracking_ring bench (signoff sim, extracted ring core) reads the tracking ring 0.03 to 0.26 % slower than the main ring and a change of f_main / f_track of +0.087 % at tt, +0.071 % at ss and +0.119 % at ff from -40 to 125 C. The sign agrees with the loads' smaller fall in capacitance when hot.
