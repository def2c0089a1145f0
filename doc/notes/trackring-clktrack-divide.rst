clktrack's division read from one early period
==============================================

The first tracking_ring bench read clktrack's frequency from its last two rising edges in the 16 ns run, and printed the tracking ring's frequency over it as the division ratio. It read 3.994 to 3.998 at tt and ss, and 3.949 at -40 C and 3.852 at 125 C at ff_1v26_m40c (signoff sim, extracted ring core).

Cause
-----

At 441.5 MHz (ff, 125 C) a 16 ns run holds only two clktrack edges, at 2.11 and 10.76 ns. The first comes from the dividers leaving their operating point 0.85 ns after the ring's first edge, not from a fourth ring edge, and the ring's first period (2038 ps against 2243 ps settled) is still short. The interval between the two therefore held 3.85 settled ring periods.

Fix
---

The bench counts the tracking ring's rising edges inside the last clktrack period, which is the division ratio itself, and prints clktrack's frequency as the tracking ring's over that count. It reads 4 at both ends of temperature at all three corners. The lane bench reads clktrack's frequency from its edges after the settling bits only.
