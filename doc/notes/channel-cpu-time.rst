Channel ladder too slow for the lane
====================================

The first ladder had 130 sections a line, each with a four-block skin network and three dielectric branches, about 8,000 nodes for the six lines. A scratch transient of the channel alone, 650 bits at a 5 ps step, took 1,068 s of CPU, more than the whole lane's budget of about one second a bit.

Cause
-----

ngspice's time per Newton iteration grows with the number of nodes and inductor currents, and the loss networks made up nine in ten of them. The fine sections also bought nothing where the line already loses 40 dB.

Fix
---

The ladder has 84 sections a line, the skin network has three blocks on every second section, and the dielectric has two branches on every second node. Fitted from 10 MHz to 5 GHz, the resistance is still within 7 % of its target. The same 650-bit transient took 127 s, at 0.93 ms an iteration.
