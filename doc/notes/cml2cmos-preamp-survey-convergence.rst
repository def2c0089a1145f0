Preamp buffer stopped ring_free's survey on a code step
=======================================================

The two-stage preamp cml2cmos described in the note on mismatch spacing was placed in the clock path and run with bench ring_free at tt_1v20_27c (-40 and 125 C), at ss_1v14_125c run at -40 C and at ff_1v26_m40c run at 125 C. With the back end's pseudo-resistors 0.15 um wide, the survey deck stopped at ff and 125 C. With them 0.16 um wide, it finished there but stopped at tt and 125 C and at ss and -40 C. Each time ngspice reported ``Timestep too small`` on node ``vss#branch``, at 80 ns (where every fine bit changes at once) or at the deck's last point, 93 ns. A check that cannot run fails, so every ring_free row at that temperature failed.

Cause
-----

The solver. Those runs were made while every deck that the benches' Python writes used KLU (``option klu pivrel=0.1``). A copy of a failing deck finished when the buffer's rppd resistors were replaced by plain resistors, and also when its cap_cmim capacitors were replaced by plain capacitors, so no single element was to blame. The same stop then appeared with the replica-biased buffer in a clean-clone CI run, in ring_free's survey at ss and -40 C, and that deck finished on the sparse solver with everything else unchanged.

Fix
---

Only the lane's transistor segments use KLU, whose gain comes from the channel's ladder, and a segment that stops on a too-small step under KLU is run again on the sparse solver. Every clock-path deck runs on the sparse solver. With the preamp buffer, ring_free then finished at ss and -40 C (step 1.211 %, span 1.7673) and at tt and 125 C (step 1.056 %, span 1.6688), and the buffer was adopted.
