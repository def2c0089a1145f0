Ring model clocks out of order after a code change
==================================================

The demultiplexer's assertion fired in the first microsecond of every run: a 2 ns word was closed by the next D0 decision before the D3 and E3 slicers had decided.

Cause
-----

Each of the eight clocks scheduled its next edge from its own previous edge. When the frequency code changed, or injection pulled the ring into lock, the clocks already scheduled kept the old spacing while ck0 took the new period, so ck0 could rise before ck6 and ck7 of the same cycle.

Fix
---

All edges of a cycle are placed together at each ck0 edge, from one state of the ring's phase and spacing, so the clocks keep their order through every change. The ring asserts the order of every cycle it places.
