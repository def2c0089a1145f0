Ring model clocks out of order when injection turned on
=======================================================

With the tt parameters and the real logic, the ring model stopped at 31.7 us, as the sequencer turned injection on after the frequency pick: clock 1 was placed before the ck0 edge that it follows.

Cause
-----

While the ring ran free, its phase state advanced at the rate of the current frequency code, but each edge had been placed one period of the code that was set when it was scheduled. Every code change of the pick left the state up to a few hundred picoseconds from the real edges. When injection turned on, the first locked cycle was solved from that state, and clock 1 landed before ck0.

Fix
---

At every ck0 edge the state is restarted from the edge itself, locked or free, so the phase that the ring holds is always that of its last edge. The pick's code changes and the start of injection then leave the clocks in order.
