Tracking ring's current short at the slow corner
================================================

The bias block has no output to spare, and its port list is instantiated by every bench and characteriser that uses it, so the tracking ring's dac and replica take their 50 uA from a leaf of their own, trackbias, whose input is a gate on the main dac's reference node ``idac``. The first trackbias copied the main dac's diode (four 2 um by 2 um devices) into a diode-connected PMOS of bias's size and mirrored that to both outputs. The tracking_ring bench (signoff sim, extracted ring core, schematic elsewhere) then read these changes of f_main / f_track from -40 to 125 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ratio at -40 C
     - Ratio at 125 C
     - Change
   * - tt_1v20_27c
     - 45
     - 1.0018
     - 1.0006
     - -0.115 %
   * - ss_1v14_125c
     - 63
     - 1.0114
     - 1.0081
     - -0.321 %
   * - ff_1v26_m40c
     - 25
     - 0.99213
     - 0.99309
     - +0.097 %

The slow corner exceeded the 0.31 % that the tracker can spend.

Cause
-----

A DC run of bias and trackbias into copies of the dac's diode gave the tracking ring's reference 4.9 % less current than the main one at ss and -40 C, 2.9 % less at ss and 125 C, and 4.0 to 4.3 % more at ff. The copy's drain sits on the PMOS diode's gate, which is 0.38 V at ss and -40 C and 0.60 V at ff against 0.54 V and 0.45 V on ``idac``. At ss the PMOS's source-gate voltage and the NMOS's gate voltage add up to more than the supply, so no cascode can hold the copy's drain at ``idac`` there. The change of that error with temperature moved the tracking ring against the main ring.

Fix
---

The PMOS is no longer diode-connected. A five-transistor amplifier, whose tail is a dac unit on ``idac`` (so it starts whenever the main dac has current), drives the PMOS gate until the copy's drain equals ``idac``, with 0.5 pF from the drain to the gate for a dominant pole. The copy then works at the main diode's own drain voltage, and the outputs see the same source-drain voltage as the PMOS that sets them. The same DC run reads the tracking reference 0.10 to 0.17 % below the main one at every corner and temperature, and the bench reads +0.087 % (tt), +0.071 % (ss) and +0.119 % (ff), the remainder coming from the buffer loads (see the note "Buffer loads on the tracking ring's nodes").

A scratch transient of bias and trackbias into copies of the dac's diode, with the supply and iref ramped up from zero in 2 ns, reached the final current at tt, ss and ff at both ends of temperature, with a 15 % overshoot and no growing oscillation. At ss and -40 C it settled in about 150 ns, and 23 nA peak to peak (0.05 %) remained from 200 to 300 ns. The benches start from the operating point, where the amplifier has settled.
