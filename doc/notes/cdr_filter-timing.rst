CDR stage missed clk125 at the slow corner
==========================================

The routed logic of eed7a3b missed clk125's 6.4 ns by 3.749 ns at the slow Liberty corner (1.08 V, 125 C), in the flow bench's run named in the manual's Implementation section. Before placement the flow's own synthesis of the same RTL read 3.761 ns short. Its worst clk125 path ran from ``words.data`` through the CDR filter to ``decoder.inj`` in 10.21 ns, 56 cells deep with the buffers that ABC inserted. The same netlist left 0.244 ns on ref125 in freq_pick's choice between the best code and the code above, and 1.364 ns on clk250 at the gearbox's 48 load enables.

Cause
-----

The phase detector, the vote, the filter and the decoder form one register stage from the gearbox word to ``inj[31:0]``, and every step of the update waited for the one before it: two 16-input bit counts, the held counts added, a compare, the streak, the pick of the step size, its negation, a three-input 16-bit sum, the code's decode. The PRBS checker's saturating error sum likewise added a 16-input count to the 32-bit register before its overflow compare. freq_pick formed two magnitudes of 12-bit differences and compared them in series.

Fix
---

No register was added on the path from the gearbox word to ``inj``, and every change keeps the behaviour cycle for cycle.

* The detector works on the gearbox's pair before it is loaded into the clk125 word register, a path that the constraints give a whole clk250 cycle, and registers late minus early for each two pairs with the word (eight 3-bit counts). Counting four pairs there left 0.41 ns on that path, so two are counted.
* The vote is the sign of one signed sum of the eight counts and the held count of the previous word.
* The streak, the slew decision, the integral plus or minus one, and the phase for each outcome are formed from the registers while the vote is counted. Both step sizes are added to the phase and the integral, each through a carry-save stage and an adder of its own, and the streak picks one (note cdr_filter-shared-adders). The decoder decodes the code of each of the three outcomes, and the vote selects the next phase, integral, streak, lock counts and ``inj``.
* The PRBS checker makes its tap checks on the gearbox's pair as the detector does (note prbs_check-tap-checks), adds a word's errors to the low five bits of ERRORS, and lets their carry select the upper bits plus one, formed from the register (note prbs_check-error-increment).
* freq_pick takes the code above when upper - best and upper + best - 1024 have opposite signs, which is the same test as comparing the two distances from 512, with two adders side by side.
* The gearbox registers the compare of its toggle with the toggle's last sample one clk250 edge early, so the 48 enables hang on a flop.

The slack before placement comes from the flow's synthesis (``make synth`` of OpenROAD-flow-scripts with ``flow/config.mk``) of the RTL of a01f1af, which is that of eed7a3b, and of the restructured RTL, timed with OpenSTA on ``1_2_yosys.v`` with ``flow/constraint.sdc`` (clk125_free included, ideal clocks, 5 % derate) by a script outside the project. The asynchronous group is left out, because before placement ``data_reset`` drives about 400 reset pins from one flop (-4.417 ns and -5.361 ns of recovery at the slow corner), a net that the flow buffers.

.. list-table:: Worst setup slack before placement (ns)
   :header-rows: 1

   * - Clock
     - Slow, a01f1af
     - Slow, restructured
     - Fast, a01f1af
     - Fast, restructured
   * - clk125 (6.4 ns)
     - -3.761
     - 1.716
     - 2.107
     - 2.740
   * - clk125_free (5 ns)
     - 2.670
     - 2.732
     - 3.990
     - 4.018
   * - clk250 (3.2 ns)
     - 1.364
     - 1.820
     - 2.399
     - 2.435
   * - ref125 (6.4 ns)
     - 0.244
     - 2.548
     - 3.821
     - 4.765
   * - pclk (10 ns)
     - 2.379
     - 2.382
     - 3.308
     - 3.308

The worst hold slack is 0.233 ns at the slow corner and 0.088 ns at the fast one in both netlists. The worst clk125 path of the restructured netlist runs from the phase register through an outcome's adder and decode to ``inj``, 20 cells, and the paths from the registered pair counts through the vote keep 1.98 ns or more. The paths from the gearbox's pair into the pair counts and the tap checks keep 1.885 and 1.960 ns. Synthesis gives 7286 cells, 1255 of them registers, and 123214 um2, against 6467 cells, 1219 registers and 113662 um2.

The routed figures come from the flow bench, ``signoff sim signoff/lane.toml flow --corner tt_1v20_27c`` on eed7a3b and ``python3 benches/flow.py`` with a work folder of its own on the restructured RTL, both timed on the extracted parasitics by ``flow/timing.tcl``.

.. list-table:: Setup and hold slack of the routed logic (ns)
   :header-rows: 1

   * - Check
     - Slow, eed7a3b
     - Slow, restructured
     - Fast, eed7a3b
     - Fast, restructured
   * - worst setup, every clock
     - -3.749
     - 0.676
     - 2.134
     - 2.136
   * - worst setup, clk125
     - -3.749
     - 0.676
     - 2.134
     - 2.807
   * - worst setup, clk125_free
     - 1.990
     - 1.857
     - 3.728
     - 3.668
   * - worst hold, every clock
     - 0.067
     - 0.065
     - 0.064
     - 0.063

The restructured logic's bench run printed ``period_ns = 6.4000`` and no detailed-route violation. Its other clocks keep 1.38 ns (clk250), 1.66 ns (ref125) and 0.99 ns (pclk, the APB read from ``paddr`` to ``prdata``) at the slow corner. Placement, the clock tree and the wires took 1.04 ns of the 1.716 ns that clk125 kept before placement.
