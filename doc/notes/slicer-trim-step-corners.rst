Trim step spread over the corners
=================================

The slicer's trim must cover at least +-50 mV in steps of at most 2.5 mV at CTLE2's output common mode of each corner (0.889 V at ss_1v14_125c to 1.020 V at ff_1v26_m40c, frontend_eye bench). With 0.21 um trim units the slicer characterisation, which agrees with the slicer_trim bench within 0.3 %, read a range of 48.3 mV at ss_1v14_125c with the temperature at -40 C and a mean step of 2.88 mV at ff_1v26_m40c with 125 C and 1.14 V. No unit width meets both.

Cause
-----

A trim cap shifts the threshold by its share of the integrating node's capacitance times the pair's current over transconductance, and that ratio follows the pair's overdrive. The overdrive is smallest in the slow, cold corner and largest in the fast, hot corner at low supply, where the same cap moved the threshold 1.8 times as far. The trim is also compressive, so the step next to code 0 is about 1.2 times the mean step.

Fix
---

Three designs were tried in scratch decks:

- Capacitor units of other widths. The ratio of 1.8 between the corners exceeds the 1.55 that the range and the step allow together.
- Current units from each integrating node to the tail, gated by the magnitude bits behind one enable a side, 0.15 um by 0.6 um. The range lay between 55.9 and 71.1 mV at all five corners, but the step was strongly compressive: 6.2 mV from code 0 to 1 at ff_1v26_m40c against a mean of 2.3 mV.
- The same units with an enable of their own. The step grew with the code instead, and the range ran from 53 mV to 89 mV, close to the capacitor units' spread.

The capacitor trim was kept, with 0.23 um units, the narrowest that holds the range at the slow, cold corner. The slicer_trim bench reads:

===============================  ==========  ==========  ============  ==========
Corner                           Input cm    Mean step   Largest       Range
                                 (V)         (mV)        step (mV)     (mV)
===============================  ==========  ==========  ============  ==========
tt_1v20_27c                      0.957       2.45        3.14          +-76.0
ss_1v14_125c                     0.889       2.20        3.00          +-68.0
ff_1v26_m40c                     1.020       2.82        3.41          +-87.5
ss_1v14_125c at -40 C            0.917       1.64        2.62          +-50.9
ff_1v26_m40c at 125 C, 1.14 V    0.897       3.02        3.71          +-93.6
===============================  ==========  ==========  ============  ==========

The range holds at every corner. The mean step holds at three corners and the largest step at none, so the 2.5 mV step stays open.
