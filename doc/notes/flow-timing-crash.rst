Timing script crashed on a path's slack
=======================================

``openroad`` ended with signal 11 in ``sta::Properties::getProperty`` while ``flow/timing.tcl`` read the slack of clk125's worst path, on the routed design of the first complete flow run.

Cause
-----

The script found the path with ``find_timing_paths`` and read its slack after ``report_worst_slack``. The report searched again and freed the path end that the script still held.

Fix
---

The script reads the path's slack and the clock's period straight after ``find_timing_paths``, before any report.
