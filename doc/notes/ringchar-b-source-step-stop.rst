Table run stopped on a too-small step with a B-source reference
================================================================

With the reference of the clock-path decks changed to a B source and the control bits left as PWL sources, the characterisation's phase-table run at tt_1v20_27c stopped under KLU with "Timestep too small" at 92.5 ns, trouble at the band1 source. A table run holding each code two cycles stopped under KLU at 80.5 ns and then under the sparse solver at 144.5 ns (trouble at band0). Each stop fell on a rotator-code step, where the bits' PWL corners are breakpoints. With the PWL reference the same decks had run through on KLU.

Cause
-----

Not found. A breakpoint makes ngspice end a step on it and restart at first order with a tenth of the step. With a PWL reference, a reference corner lay 37.5 ps before each code step and had already shortened the step there, and with a B reference none does. The stops were at code steps only, whose bits are the decks' only breakpoints.

Fix
---

A control bit that changes during a run is a B source with the same corners, so the decks hold no breakpoints. The three-cycle table run at tt then went through on KLU in 438 CPU seconds, its table within 1.4 ps of the run with PWL sources, and no ring bench or characterisation run of the comparison in ``ringchar-cpu-time.rst`` fell back to the sparse solver.
