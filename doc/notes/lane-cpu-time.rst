Lane run too long for one process
=================================

A single run of the whole transistor lane over 672 bits took more than 45 CPU minutes at the typical corner, several times the planned one CPU second a bit.

Cause
-----

The retiming, demultiplexer and divider blocks hold about 1300 kit transistors, the slicers' trim selection another 500, and every PSP evaluation costs about the same whether a device switches or not. The clock path alone takes about one CPU second a nanosecond at a 20 ps step limit.

Fix
---

The lane bench splits the 528 compared bits into three segments that run side by side, one ngspice process and one thread each. Segment s sends the PRBS7 from bit 176 s, a multiple of eight, so each segment samples every bit on the same slicer and word lane as one long run would. Each segment settles for 64 bits before its compared window. The largest time step is 20 ps, which gave the same ring frequency within 0.01 % as 5 ps. In the first CI run of this bench each segment took about 35 CPU minutes, 7 CPU seconds a simulated bit, so the lane bench takes close to an hour of wall time with the three corners side by side. The device count, not the step limit, is what remains to be cut.
