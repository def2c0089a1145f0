Residual left the lock-phase model without a solution
=====================================================

A first version of the budget with a residual kept only the case of equation (10). It reported no lock at 1 % residual for every N1 it was run at (2, 6, 10, 14, 20, 30 and 40), far inside Adler's lock range of 3.8 to 8.4 %.

Cause
-----

With a fast ring, equation (10) places the injection edge after node s has already crossed at the top of each pair (n = 7 at 1 %). That timing belongs to the first case of equation (9), which the reference paper discards only because it assumes no residual.

Fix
---

``model/budget.py`` falls back to the first case of equation (9), t_1 = t_f / (1 - K_from), where equation (10) puts the edge after node s's crossing, and reports no lock only where neither case has a solution inside the injection's half period. The model then locks at 3.2 % for N1 up to 36, near Adler's estimate. The fault showed in a sweep of the first version at residuals of 0 to 5 %. The fixed table is the output of ``python3 model/budget.py``.
