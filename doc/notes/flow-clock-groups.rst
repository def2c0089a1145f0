Crossing bounds dropped under clock groups
==========================================

With ref125, pclk and the ring's clocks declared as asynchronous clock groups, a ``set_max_delay`` on the word of a ``sync_bundle`` (``registers.ref_crossing``, from ``hold`` to ``dst_data``) was never checked. OpenSTA's ``report_checks`` on that path found no path, and the same path with ``-unconstrained`` showed it unconstrained (synthesised netlist, slow Liberty corner).

Cause
-----

OpenSTA removes every path between asynchronous clock groups before it applies path exceptions, so a clock group wins over a ``set_max_delay`` as a false path does.

Fix
---

The constraints declare no clock groups. Every path from one group to another is bounded at the capturing clock's period by ``set_max_delay -ignore_clock_latency`` and has its hold check removed by ``set_false_path -hold``. The bundles' words keep their own bound of one destination period, and the first stages of the two-flop synchronisers and the reset synchronisers' reset pins get false paths, which take precedence over the bound.
