Flow stopped by a calling make's job flags
==========================================

In the clean-clone ``.ci/run`` of commit 66aba35 the flow bench ended within a second of its start, with the flow's make reporting no rule to make ``2_1_floorplan.sdc``, so logic_period, setup_slack, hold_slack and route_violations gave no value. The same bench had passed under ``signoff sim`` and in the CI run of commit 07a2582.

Cause
-----

``make test`` had just begun to run the tests and the sign-off side by side as ``make -j3``. The flow bench runs the flow's own Makefile, which inherited ``MAKEFLAGS`` with the job count and the jobserver through the sign-off and the bench, and the flow's stage targets are not written for a parallel make. Run by hand with ``MAKEFLAGS=-j3`` the flow stops with the same message, and without it the same command goes on through synthesis and floorplan.

Fix
---

``benches/flow.py`` calls the flow's make without ``MAKEFLAGS``, ``MFLAGS``, ``MAKELEVEL`` and ``MAKEOVERRIDES`` (``flow_environment``, with a test in ``tests/test_flow_bench.py``), so the bench runs alike from a shell, from ``signoff`` and under any make.
