Data side short of 5 ns and of 6.4 ns
=====================================

With the whole clk125 domain timed at 5 ns, the worst clk125 path of the synthesised netlist (RTL of commit 3e630d9) ran from ``words.data`` through the CDR filter to ``decoder.inj`` in 9.7 ns at the slow Liberty corner (1.08 V, 125 C) before placement, 4.6 ns over the period. The same path took 6.3 ns with the typical Liberty and 4.2 ns with the fast one. ABC's target made no difference: 6.4, 3.0 and 1.5 ns gave the same path within 0.2 ns.

Cause
-----

The phase detector, the majority vote, the proportional and integral paths and the rotator decoder form one register stage from the gearbox word to ``inj[31:0]``, as the loop latency of two updates asks (architecture, section Logic). After ABC that stage is about 45 cells deep: two 16-input bit counts, a six-bit compare, the signed step, a 16-bit three-input sum and the decoder. Only the clk125 counter and the other registers that run on the free-running ring need 5 ns, because the data side is held in reset until the ring is locked.

Fix
---

clk125 is timed at 6.4 ns, and a second clock on the same port, clk125_free, times at 5 ns the registers that no sequencer-gated reset synchroniser holds (the counter, the count window, the APB controls on clk125 and the data-status bundle's source side). clk250 is timed at 3.2 ns, half of clk125. After routing (``signoff sim signoff/lane.toml flow --corner tt_1v20_27c``, RTL of commit eed7a3b, whose CDR filter is unchanged), clk125_free meets with 1.99 ns to spare at the slow corner, but the CDR stage still misses 6.4 ns by 3.75 ns there, so the word clock closes at 10.15 ns and the rows logic_period and setup_slack stay open. The repairs after the clock tree and after global routing each gained about 0.4 ns on that path (-4.15 to -3.72 ns and -5.01 to -4.60 ns with their estimated parasitics), so the stage needs a shorter path in the RTL.
