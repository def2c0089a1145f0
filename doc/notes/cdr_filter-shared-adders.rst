Speculative sums folded back into one adder
===========================================

With the phase for each vote outcome written as plain sums of registers, the synthesised netlist still ran a late pick into an adder. When the filter kept the phase one integral ahead in a register of its own, the vote reached that register through a 16-bit carry chain and the register missed by 0.87 ns at the slow corner before placement. When both step sizes were added to the phase and the streak picked one afterwards, the pick came ahead of the adder's upper bits and ``decoder.inj`` kept 1.27 ns (flow synthesis, OpenSTA with ``flow/constraint.sdc``, the method of note cdr_filter-timing).

Cause
-----

The flow's synthesis runs ``opt -full`` at the start of its fine stage, and its ``opt_share`` pass merges adders that share an operand and drive the same multiplexer into one adder behind a multiplexer of the other operands. The sums of every outcome share the phase, so the multiplexer that should pick the finished sums moved ahead of the carry chain.

Fix
---

Each sum of the phase, the integral and a step goes through a carry-save stage and an adder of its own (``add_three`` in ``rtl/cdr_filter.sv``), so that the adders that feed the streak's pick share no operand. A subtraction enters as the inverted step with a carry in. ``decoder.inj`` then kept 1.69 ns. The phase stays in one register, as in the reference, and the register one integral ahead was dropped.
