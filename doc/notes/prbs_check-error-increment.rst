Error count's upper bits rippled
================================

Once the CDR stage was shortened, ERRORS in the PRBS checker became the worst clk125 endpoint before placement, 1.527 ns at the slow corner (flow synthesis, OpenSTA with ``flow/constraint.sdc``, the method of note cdr_filter-timing). The path ran from the register through its 27 upper bits plus one, which ABC had mapped as a chain of AND gates 4.1 ns long, into the multiplexer that the carry of the low five bits drives.

Cause
-----

The upper bits plus one were one 27-bit increment. ABC maps its carry differently from one netlist to the next, and in this one as a ripple, whose depth grows with the width. In earlier syntheses of the same checker the worst ERRORS path started at the order select instead.

Fix
---

The upper bits are incremented in two halves side by side, 13 and 14 bits, the upper half stepping where the lower half is all ones. ERRORS then kept 1.663 ns, and the worst clk125 endpoints are the CDR filter's again.
