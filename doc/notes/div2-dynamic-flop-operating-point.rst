Dividers with a dynamic flip-flop had no operating point
========================================================

A divide-by-two made of the true single-phase ``flop`` with an inverter from q to d was run alone in a scratch deck, with its clock held at 0 V, at mid-rail and at vdd, at tt, ss, ff, ss at -40 C and ff at 125 C and 1.14 V. Gmin stepping and source stepping failed in all 15 cases. ngspice's last resort, a transient from zero, found a point in 7 of them and none with the clock at mid-rail, which is where a ring that has not started leaves its cml2cmos outputs. A flop of this kind in the dividers had also left the whole lane's operating point unsolved at ss (Tool notes, ngspice).

Cause
-----

With the clock held still, the flop's precharged node and its output node are driven by nothing but off transistors, and the loop through the inverter gives them no DC path of their own. The Newton matrix is then close to singular on those nodes, and the loop's gain stops every stepping method from walking to a solution.

Fix
---

div2 and refdiv hold static master-slave flip-flops of their own, with a clocked inverter into each latch and clocked feedback that keeps its state, so every node has a driven path at any clock level. The same loop then solved at all five corners and all three clock levels, at most with gmin stepping, and needs no reset port and no initial condition. The retime and demultiplexer flops stay true single-phase, because none of them sits in a loop.
