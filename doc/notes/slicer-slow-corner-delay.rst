Slicer too slow at the slow corner
==================================

The first sizing (4 um pair and tail, 1 um latch devices, minimum buffers and NAND latch) gave a clock-to-q delay of 438 ps for a rising q and 589 ps for a falling q with 5 mV of input at ss_1v14_125c (slicer_trim bench).

Cause
-----

Two parts, of about equal weight. The latch nodes fall together to about 0.56 V before they part, and at that common mode the latch devices of the slow corner have little overdrive, so regeneration ran with a time constant near 45 ps whatever the latch width. After the decision the q output went through two inverters and one NAND, and a falling q waited for the second NAND, with every stage small against the retimer and wire load.

Fix
---

A wider pair and tail (6 um and 8 um) start regeneration from a larger signal. The buffers are skewed towards the edge that is timed, the NAND's set PMOS drives q while a 0.4 um feedback PMOS only holds the state, and the other side's first buffer pulls q or qb down directly, so both edges take three stages. The slicer_trim bench at ss_1v14_125c now reads 338 ps clock to q and 257 ps to the latch decision. The clock to q stays above the 250 ps aimed for, and a scan of latch, pair and buffer widths found no sizing below about 330 ps.
