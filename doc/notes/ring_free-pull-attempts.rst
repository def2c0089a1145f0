Pull row at ff and 125 C after three circuit attempts
=====================================================

ring_free reads the free-running ring at frequency code 42 0.1597 % faster with the reference running than with it held still at ff_1v26_m40c run at 125 C, against the 0.1 % of the ring_pull row (DR17). The same code counted with the reference started a third and two thirds of a period later reads 0.0856 and 0.259 % from the still ring, so about 0.168 % does not depend on the reference's phase and 0.087 % either way does (pull_phase_pct 0.0865 %). Every figure here comes from the schematic clock path with the extracted ring core of the present drawing, run in scratch decks through ``surotor/ringchar.py`` with one ngspice thread a run.

Cause
-----

The part that does not depend on the phase comes from the off injector pairs, whose tails float while their gates follow the replica (design note "Pull row fails at 125 C from the injectors' loading"). The part that depends on the phase comes from the drawing, whose o_n nodes couple more to injp than to injn (design review DR30), and is left to the drawing.

Attempts
--------

Each attempt changed a scratch copy of ``ring_dac`` only, at the eight injector tails (t0pa to t3na), and was measured at code 42, the code that ring_free picks at that corner. pull_pct is the running ring at the first start phase against the still ring, as the row reads it, and the two further columns are the same count started a third and two thirds of a period later.

.. list-table:: ff_1v26_m40c at 125 C, code 42, pull in percent
   :header-rows: 1

   * - Change
     - pull_pct
     - Third
     - Two thirds
     - pull_phase_pct
     - Supply
   * - none
     - 0.160
     - 0.086
     - 0.259
     - 0.087
     -
   * - tail held at vdd by four series pmos of 1 um, on while the pair's four inj bits are low
     - 1.495
     - 1.487
     - 1.650
     - 0.081
     - no static current
   * - a bleed of 0.45 um by 2 um from the unit bias in every injector tail, so that no tail floats while both polarities' bleeds cancel
     - -0.051
     - -0.127
     - 0.054
     - 0.091
     - about 25 uA in all, 3 uA a tail
   * - 150 fF of cmim on every injector tail
     - 0.224
     - 0.178
     - 0.329
     - 0.075
     - no static current

A tail held at vdd leaves the pair's devices weakly on from the tail into the ring node whenever the replica drives their gate high, so the running ring ran 1.5 % fast. The capacitors slow the tails without defining them, and the pull grew. The bleed moved the part that does not depend on the phase from +0.168 to -0.041 % and met the row at this corner. ring_free with the bleed, run through the whole bench at the picked code of each corner, then read:

.. list-table:: ring_free with the bleed, pull_signed_pct and pull_phase_pct (%)
   :header-rows: 1

   * - Corner and temperature
     - Code
     - pull_signed_pct
     - pull_phase_pct
   * - ff_1v26_m40c at -40 C
     - 25
     - -0.233
     - 0.081
   * - ss_1v14_125c at -40 C
     - 50
     - -0.178
     - 0.095
   * - tt_1v20_27c at -40 C
     - 39
     - -0.203
     - 0.089
   * - ss_1v14_125c at 125 C
     - 62
     - -0.110
     - 0.096

At -40 C, where the floating tails load the ring little (0.02 to 0.05 % before), the bleed alone moves the ring by about -0.2 %, and every corner run fails the row, ss at 125 C too. The runs of tt and ff at 125 C with the bleed were not made after that. The bleed was dropped, and the attempts stopped at three.

Fix
---

None in the circuit. ring_pull stays on the pending list. If the bleed's shift scales with its current, a bleed of about 0.4 of this one would leave about +0.07 % at ff and 125 C and -0.07 % at ff and -40 C, which was not run. The part that depends on the phase was left to the drawing.

The drawing has since been balanced (design note "Ring nodes coupled to one injector line twice as much as to the other"). On it ring_free at ff_1v26_m40c run at 125 C reads pull_pct 0.139 % and pull_phase_pct 0.003 % (``signoff sim``, extracted ring core), so the whole remaining pull is the floating tails' and the row still fails.
