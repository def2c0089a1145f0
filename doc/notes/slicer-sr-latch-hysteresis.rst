SR latch load gave the slicer hysteresis
========================================

The first slicer drove its NAND SR latch straight from the latch nodes. A scratch transient at tt, with the differential input stepped every two cycles from +10 mV down to -30 mV and back, turned q over between -10 and -15 mV going down and between +5 and +10 mV going up.

Cause
-----

During evaluation both latch nodes dip to about 0.6 V before they part, which is near the NAND threshold. The NAND whose output has to change couples back through its gate-drain overlap, so the load on each latch node depends on the stored state and favours keeping it.

Fix
---

Each latch node drives the SR latch through two inverters. The first inverter's output is low at the start of every evaluation, so both latch nodes see the same load whatever q holds. The slicer_trim bench at tt now finds the same threshold from either preset sign to within its 16 uV resolution.
