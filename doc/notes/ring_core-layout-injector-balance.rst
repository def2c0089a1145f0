Ring nodes coupled to one injector line twice as much as to the other
=====================================================================

The extraction of the first drawing (``make extract``, Magic, capacitance only) coupled every o_n node to injp by 0.80 fF and to injn by 0.39 fF, and every o_p node to injp by 0.37 fF and to injn by 0.73 fF. With every injector off the difference is a path from the reference into the ring. The pull then depends on the reference's phase (0.080 % at tt, against 0.002 to 0.005 % with the couplings made equal), and at ss_1v14_125c the pick residual of code 63 read 0.516, 0.514 and 0.670 % at three reference start phases against the 0.63 % row (design review DR30). The matched pairs' dummies were islands of their own, all terminals on vss, so both outer fingers of every pair sat at a diffusion edge.

Cause
-----

Each stage had one spine for each injector line, injn on the o_p side and injp on the o_n side. The drain lines of both injector rows cross the spine on their own side on the way to the output spine, and each gate line ran to its spine beside the drain line of the same side, so o_n saw injp at both crossings and o_p saw injn. The o3 nodes differed from the others by 0.12 fF, because the internal pair's lower gate line lay next to the + injector's injp gate line, and that line carries o0n to o2n in stages 1 to 3 but o3p in stage 0, which takes o3 crossed.

Fix
---

Each side of a stage now carries both injector spines, 0.8 um apart, and the two change places between the injector rows, Metal3 for one and a Metal4 step for the other. Every drain line of an injector row crosses both lines, one inner and one outer, and each gate line takes the inner spine beside it, which is injn below the crossing and injp above it on the o_n side. The + injector row is drawn flipped, so that the two injector rows mirror each other about the gap that holds their A gate lines. A tie row with a vss line on Metal2 separates the + injector row's outer gate line from the internal pair, and mirrors the tie row below the - injector row.

Every pair has a dummy finger at either end on its own diffusion, at the finger pitch, with gate, drain and source on the pair's tail, so the dummies load the tails and no ring node. The schematic carries them as ``xd*`` devices, which LVS drops as shorted on both sides.

The attempts below were each extracted with ``make extract`` and read with ``surotor/coupling.py``, which bench ``ring_coupling`` now runs. The imbalance is the difference of one node's coupling to injp and to injn, and o0 to o2 read alike in every attempt.

.. list-table:: Injector imbalance by attempt (fF), extracted
   :header-rows: 1

   * - Drawing
     - o0p
     - o3p
     - o0n
     - o3n
     - o_n wiring
   * - first drawing
     - 0.362
     - 0.270
     - 0.410
     - 0.318
     - 58.46
   * - four spines, every injector gate line across all four
     - 0.030
     - 0.065
     - 0.066
     - 0.032
     - 59.51
   * - spines crossed between the rows, vss Metal2 lines above both rows
     - 0.024
     - 0.060
     - 0.070
     - 0.033
     - 59.21
   * - the same with vss Metal1 lines as well
     - 0.006
     - 0.016
     - 0.009
     - 0.013
     - 59.19
   * - spines crossed, no vss lines
     - 0.001
     - 0.044
     - 0.034
     - 0.009
     - 58.42
   * - the same, a vss Metal1 line above the + injector row
     - 0.018
     - 0.033
     - 0.058
     - 0.043
     - 58.62
   * - the same without it, each gate contact up to Metal2 on its own
     - 0.009
     - 0.025
     - 0.029
     - 0.013
     - 58.71
   * - spines crossed, 0.8 um more above the + injector row
     - 0.011
     - 0.005
     - 0.013
     - 0.028
     - 58.44
   * - + injector row flipped, a tie row above it
     - 0.001
     - 0.110
     - 0.104
     - 0.005
     - 58.47
   * - the same with a vss Metal2 line over the tie row
     - 0.001
     - 0.018
     - 0.014
     - 0.006
     - 58.61
   * - the same with 0.6 um more around the tie row (the drawing)
     - 0.000
     - 0.015
     - 0.010
     - 0.004
     - 58.53

The vss lines beside the gate lines balanced the nodes but added 0.8 fF on every o_n node, where a balanced node must lose capacitance rather than gain it. The flipped row without its Metal2 line moved the internal pair's coupling from injp to injn, and a Metal2 line 1.0 um wide in place of 0.3 um read the same couplings and added 0.35 fF on o0n. The residual of the drawing, at most 0.015 fF, is on the nodes that carry the internal pair's lower gate line (o0n to o2n, and o3p in stage 0) and on no other, and it followed the distance to the + injector row in the attempts above. Magic prints each coupling to five digits (0.1 aF) with no threshold, so the residual is the drawing's and not the extraction's rounding.

On the drawing, every ring node couples 0.58 to 0.71 fF to each injector line, the wiring on each ring node is 58.02 to 58.89 fF against 57.85 to 58.94 fF before, and each node couples to the other ring nodes by 7.25 to 7.42 fF in the same pattern as before (12.04 to 12.35 fF weighted by one minus the cosine of the phase difference, against 12.12 to 12.53 fF). The extra spines put 49.6 and 50.2 fF of wiring on injp and injn, against 39.4 and 38.0 fF. The block is 2.2 um taller (136.5 um x 119.1 um), and the fixed capacitor is unchanged. The row ``inj_imbalance`` of the ring core's configuration holds the worst node below 0.05 fF (bench ring_coupling, on the netlist that the sign-off extracts).

The ring benches were run once on the extracted ring of the drawing with ``signoff sim`` (ring_free at tt_1v20_27c and ss_1v14_125c, both temperature ends, and at ff_1v26_m40c at 125 C), and the figures are set beside those of the same bench in the last CI run before the change. The pull's part that depends on the reference's phase fell to what the equal couplings had given, and the pick residual at ss and 125 C fell from 0.512 to 0.334 %. At tt the pick took the same codes, which now lie further from the reference (0.376 and 0.424 %), because the whole code range moved up.

.. list-table:: Bench ring_free on the extracted ring, before / after the change
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, 125 C
   * - pull_phase_pct (%)
     - 0.0871 / 0.0005
     - 0.0812 / 0.0016
     - 0.0912 / 0.0005
     - 0.0777 / 0.0031
     - 0.0865 / 0.0026
   * - pull_pct (%)
     - 0.0012 / 0.0140
     - 0.0680 / 0.0631
     - 0.0127 / 0.0047
     - 0.0265 / 0.0509
     - 0.1597 / 0.1394
   * - pick_residual_pct (%)
     - 0.187 / 0.376
     - 0.122 / 0.424
     - 0.324 / 0.166
     - 0.512 / 0.334
     - 0.262 / 0.045
   * - freq_code
     - 39 / 39
     - 54 / 54
     - 50 / 50
     - 63 / 62
     - 42 / 42
   * - span_ratio
     - 1.6999 / 1.6903
     - 1.6679 / 1.6637
     - 1.7610 / 1.7496
     - 1.7278 / 1.7221
     - 1.6037 / 1.6008
   * - code 0, reference held still (MHz)
     - 370.360 / 373.058
     - 328.852 / 330.394
     - 325.972 / 328.651
     - 290.938 / 292.517
     - 373.667 / 375.139
   * - code 63, reference held still (MHz)
     - 629.579 / 630.566
     - 548.487 / 549.682
     - 574.048 / 575.006
     - 502.695 / 503.736
     - 599.261 / 600.541

Code 63 at ss and 125 C reaches 503.7 MHz, 1.0 MHz above the drawing before, so the fixed capacitor keeps its size. Code 0 runs 0.4 to 0.8 % faster while the wiring on each ring node moved by less than 0.2 fF. The rise comes from the dummies' capacitance on the tails. The ring_free count deck of code 63 at ss and 125 C, run with ngspice alone and read from its rising zero crossings after 6 ns, gave 503.814 MHz on the drawing, 502.685 MHz with the 20 dummy instances taken out of its netlist, and 502.603 MHz on the drawing before. The span at ff and 125 C fell with it to 1.6008, 0.05 % above the 1.6 row.

The tail dummies are 20 instances of the simulated ring core, where the vss dummies before joined into 3 (184 instances against 167). The same count deck of the drawing and of the drawing before, run four times side by side with one ngspice thread each, took 36.3 and 33.2 CPU seconds in all, a ratio of 1.09. The ring_pick bench of ``signoff run signoff/ring_core.toml`` picked one code lower at every corner, with residuals of 0.240, 0.334 and 0.070 % at tt, ss and ff against 0.193, 0.512 and 0.187 % before.
