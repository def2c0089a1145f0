Data reached the slicers through the cut-off input pair
=======================================================

The first transistor run of the calsteer bench at tt, with cal asserted and PRBS7 at 800 mVppd on the pads, left 224 mVpp of data at the slicer inputs. Small-signal runs showed CTLE1's gain falling only to -21 dB at 1 GHz.

Cause
-----

The input pair is cut off during cal, but its 25 fF of gate-drain overlap still couples each pad edge into CTLE1's loads, against about 150 fF on the node. CTLE2's peaking then boosts the edges.

Fix
---

Each CTLE input drives a neutralizing NMOS (29 um, source and drain tied to the opposite output), whose overlap cancels the pair's. A first try with a 25 fF cmim left 30 mVpp at ss_1v14_125c, because the cmim and the overlap move apart at the corners. The NMOS tracks the pair, and the gain in cal falls below -64 dB at 1 GHz at every corner. The calsteer bench now leaves 0.45 to 0.97 mVpp at the slicer inputs over the three corners, against 1.1 Vpp in normal operation.
