Rotator sweep read two edges in one reference cycle
===================================================

The generator's rotator sweep at tt ran 14 CPU minutes and then stopped: two ck0 edges in the reference cycle ending at 139 ns.

Cause
-----

Each code's phase was read from the edges inside fixed windows of one reference period on the reference grid. A clock whose edge sits near a window's boundary, and moves by up to an LSB as it settles, falls into one window twice and into its neighbour not at all.

Fix
---

Each code's phase is read from the last edge of each clock before the next code change, and its settling from every ck0 edge between two changes. The same run, read again, gave the table, a time constant of 2.3 ns and the divider delays.
