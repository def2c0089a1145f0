Lane run too long for one process
=================================

A single run of the whole transistor lane over 672 bits took more than 45 CPU minutes at the typical corner, several times the planned one CPU second a bit.

Cause
-----

The retiming, demultiplexer and divider blocks hold about 1300 kit transistors, the slicers' trim selection another 500, and every PSP evaluation costs about the same whether a device switches or not. The clock path alone takes about one CPU second a nanosecond at a 20 ps step limit.

Fix
---

The lane bench splits its compared bits into segments that run side by side, one ngspice process and one thread each. Segment s sends the PRBS7 from bit 256 s, a multiple of eight, so each segment samples every bit on the same slicer and word lane as one long run would. The largest time step is 20 ps, which gave the same ring frequency within 0.01 % as 5 ps. Hand-written flip-flops in the retiming, demultiplexer and dividers, and trim selects without kit gates, brought a typical-corner run from about 4.2 to 2.4 CPU seconds a simulated bit.

A profile of a 40 ns lane deck at tt (``rusage all``) then showed 4.3 Newton iterations a time point, 78 % of the time in loading the devices and 17 % in factoring and solving the matrix, most of whose 5000 unknowns belong to the channel's ladder. KLU in place of the default sparse solver cut the factor and solve time from 31 to 10 s of 188, with every saved vector within 4 uV. At KLU's default pivot threshold the front-end characterisation stopped on a too-small time step at an ESD diode's inner node at 64 ns, and a threshold of 0.1 (``option klu pivrel=0.1``) cured it. A free-running ring deck at ss and -40 C then stopped the same way on KLU, so only the lane's segments use it, and a segment that stops so is run again on the sparse solver. Looser tolerances (reltol 2e-3, abstol 1e-10, vntol 10 uV), gear integration and a larger step limit each saved under 10 % or cost time. The segments were also cut from three of 176 compared bits with 64 of settling and 48 of tail to two of 256 with 48 and 40, after the tt run showed every word right from 32 bits in and a latency of 14 bits. The lane bench at tt then printed 1.51 CPU seconds a simulated bit over 872 simulated bits and took 13 minutes of wall time (``signoff sim signoff/lane.toml lane --corner tt_1v20_27c``, schematic).

A clean-clone CI run with those changes still took 51 minutes, while another job held three of the eight cores. Every bench started at once, and the lanes' segments began only 19 minutes in, since their block runs shared the cores with all the others. The edge words are now checked in the data segments wherever the two bits around an edge are equal, which drops the separate edge run, the segments settle for 40 bits and keep a tail of 32, the model is verilated while the blocks run, and every other command bench lowers its priority (``os.nice``) so that the lane keeps its cores. The clean-clone CI run at commit 07ee02d printed 1.11, 1.05 and 1.23 CPU seconds a simulated bit at tt, ss and ff over 656 simulated bits each, and took 23 minutes of wall time.
