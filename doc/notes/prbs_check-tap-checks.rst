PRBS error count at the margin after global routing
===================================================

The first flow run of the restructured logic (``python3 benches/flow.py`` on the tree before this change) left 0.03 ns on clk125 after global routing, below the flow's 0.05 ns repair margin. The path ran from the order select's synchroniser through its multiplexers, the tap checks, the error count and the carry of the low five bits into ERRORS. After detailed routing the design closed with 0.63 ns on clk125, at ``decoder.inj``, but the error count had kept the least margin of the data side until then.

Cause
-----

Before placement ERRORS kept 1.663 ns, about as much as the CDR stage's paths (1.55 to 1.69 ns). Its path began at the order select, which fans out to the 16 tap checks, and went through three-input checks formed from the word register in the same cycle as the count. Wire loads on that fanout and on the checks' XOR gates lengthened it more than the CDR stage's paths, which start at registered pair counts.

Fix
---

The checker makes the checks of both orders on the gearbox's pair before the word register, as the CDR filter's detector does, and registers all 32 with the word. The order in force picks one in the word's cycle, so the order may change on any edge as before. The checker keeps only bits 15 to 1 of the previous word, since the pair, the word and those bits hold every tap. Before placement ERRORS then kept 2.209 ns at the slow corner, and the checks' path from the pair 1.960 ns.
