NAND trim selects offset code 0
===============================

With NAND gates selecting the trim caps, the slicer_trim bench at tt read thresholds of -2.26, -0.48 and +2.28 mV at t = -1, 0 and +1. Code 0 sat 0.5 mV off the middle of its neighbours, so the first step was 1.78 mV on one side and 2.76 mV on the other.

Cause
-----

The integrating nodes fall by a full supply in 50 ps and pull the select lines down through the switches' overlap, by 53 mV on one side and 28 mV on the other. A NAND holding its output high has one PMOS on when the sign input is high and two when it is low, so the two sides' select lines had different source resistance and the unused units coupled in differently.

Fix
---

The selects are OR gates, whose output stage is an inverter whatever the inputs. The dips became equal (58 mV on both sides) and the thresholds at t = -1, 0 and +1 read -2.77, +0.01 and +2.77 mV.
