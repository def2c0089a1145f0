Pull row fails at 125 C from the injectors' loading
===================================================

With every injector off, ring_free at the picked code reads the free-running ring 0.145 % faster with the reference running than with it held still at tt_1v20_27c run at 125 C, and 0.098 % at ss_1v14_125c. The DR17 row holds this figure (pull_pct) below 0.1 %. At -40 C the same figure is 0.02 to 0.05 %.

Cause
-----

The difference does not come from the reference drawing the ring towards its own frequency. Three runs at tt and 125 C with the reference delayed by a third and two thirds of a period spread the running frequency by 0.004 % either way (pull_phase_pct), and a scratch clock path whose injector gates were fed the replica's average through a low-pass read the two cases 0.002 % apart. While a node's injector is off, its pair sits on a floating tail. The replica's full swing holds one device of each pair at its threshold, and a reference held still leaves both gates at the replica's middle level with both devices partly on. The ring nodes see a little more channel capacitance in the second case, more so at 125 C.

Fix
---

None in the circuit so far. The running case is the one that the pick counts, and the part that depends on the reference's phase is printed beside the row as pull_phase_pct.

Three attempts on the injector tails at ff_1v26_m40c and 125 C are recorded in the design note "Pull row at ff and 125 C after three circuit attempts", and none was kept.
