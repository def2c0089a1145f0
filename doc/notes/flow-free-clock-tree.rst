Clock tree stopped on the free-running clock
============================================

Clock tree synthesis stopped with ``CTS-0114 Clock clk125_free overlaps a previous clock`` once the constraints put two clocks on the ``clk125`` port, clk125 at 6.4 ns and clk125_free at 5 ns.

Cause
-----

The tree builder builds one tree for each clock and refuses a second clock on a pin that already has one.

Fix
---

The constraints create clk125_free only when ``::clock_tree_built`` is set. The flow skips the stock repair after the tree (``SKIP_CTS_REPAIR_TIMING``), and ``flow/post_cts.tcl`` reads the constraints again with the variable set, propagates every clock, repairs timing and legalises the placement. ``SDC_FILE`` is no longer set at that step, so the configuration passes the path as ``LANE_SDC``. The timing script sets the variable before it reads the constraints.
