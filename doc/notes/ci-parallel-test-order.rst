Channel netlist built before its environment
============================================

The first clean-clone ``.ci/run`` after ``make test`` began to run the tests, the lint and the sign-off side by side (``make -j3``) stopped after 10 s: ``channel/rlgc.py`` found no NumPy in the virtual environment.

Cause
-----

The ``channel`` target runs the generator on the environment's Python but did not depend on ``deps``. Run one after the other, the tests had always built the environment first, and side by side the sign-off's ``all`` reached ``channel`` while pip was still installing.

Fix
---

``channel`` depends on ``deps``. The next clean-clone run then met the flow's own trap with a calling make's flags (note flow-calling-make-flags), and the run after that was green.
