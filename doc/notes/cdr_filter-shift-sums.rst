Frequency step's shift put an adder behind the CDR's vote
=========================================================

The first flow run of the tracker's logic (``python3 benches/flow.py`` in a folder of its own, stopped in global routing) found clk125 setup violations at ``loop_filter.integral_term``. The repair after clock tree synthesis began at -0.862 ns (37 endpoints, the worst ``integral_term[12]``) and ended at -0.687 ns, and the repair after global routing began at -1.445 ns (80 endpoints, ``integral_term[8]``) and stood at -1.053 ns when the run was stopped. The same flow had closed cdr_filter before the change, its worst path ending at ``decoder.inj``.

Cause
-----

cdr_filter's new integral term, the integral plus the shift of a frequency step, had its three next values written as ``16'(integral_up) + shift``, ``16'(integral_down) + shift`` and ``16'(integral) + shift``. The three adders share the operand ``shift`` and feed the vote's multiplexer, so synthesis merged them into one adder behind the multiplexer (as note cdr_filter-shared-adders found for the phase), and the vote then waited for a 16-bit sum. ``integral_up`` and ``integral_down`` also put the integral's own increment in front of that sum.

Fix
---

Each of the three sums is formed by ``add_three`` from registers alone: the integral, the shift and the integral's step (+1, -1 or 0, and 0 at the integral's limit) as the third operand, through a carry-save stage and an adder of its own. The vote only selects among them. The second flow run then left 0.061 ns of setup margin after the repair that follows clock tree synthesis and 0.026 ns after the one that follows global routing, both at ``decoder.inj``, the path that was worst before the change, and the routed logic met 6.4 ns with 0.402 ns of setup slack, 0.061 ns of hold slack and no routing violation. A third run, on the final logic (the step's direction taken only with its request), printed ``period_ns = 6.4000``, ``setup_slack_ns = 0.5857``, ``hold_slack_ns = 0.0535`` and ``violations = 0``, with ``loop_filter.integral_term`` 1.22 ns inside its bound and the worst clk125 path at ``loop_filter.phase`` with 0.684 ns.

.. list-table:: Flow runs, ``python3 benches/flow.py`` in folders of their own
   :header-rows: 1

   * - Run
     - Integral sums
     - Result
     - CPU
   * - 1
     - ``integral_up + shift`` and the like
     - stopped in global routing at -1.053 ns (repair after clock tree synthesis -0.687 ns)
     - not read
   * - 2
     - ``add_three``
     - 6.4 ns met, setup 0.402 ns, hold 0.061 ns, 0 violations, 10076 cells
     - 19.9 minutes
   * - 3
     - ``add_three``, final logic
     - 6.4 ns met, setup 0.586 ns, hold 0.054 ns, 0 violations, 10155 cells
     - 17.0 minutes
