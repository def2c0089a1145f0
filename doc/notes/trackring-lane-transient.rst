Tracking ring's cost in the lane transient
==========================================

With the tracking ring inside the lane top, the lane bench simulated it in every segment, where it only free-runs. The lane bench at tt_1v20_27c (signoff sim, extracted ring core, schematic elsewhere) read 0 bit errors in 512, 0 edge-word errors, clktrack at 124.858 MHz and 9.778 pJ/bit, against 7.526 pJ/bit in the last CI run of the lane without it. The first segment of that lane deck (304 bits) and the same deck without the tracking ring, run side by side with one ngspice thread each, took 456.7 and 352.7 CPU seconds, a ratio of 1.295. Both runs took about 8000 time points (8001 and 8019) and 38253 and 37859 Newton iterations.

Cause
-----

The tracking ring adds 408 PSP devices (the extracted ring core's 103, the dac's 169, the replica's 8, one cml2cmos, two div2, eight bufferload and trackbias) and 34 rppd to the lane's 2699 PSP devices, and every one of them is evaluated at each Newton iteration. The time steps do not change, since the lane's own clocks already set them.

Fix
---

The lane top is built as ``lane_core``, which holds everything but the tracking ring, and the tracking ring beside it, as architecture, section Blocks, plans it. The ``lane`` cell keeps its ports, clktrack among them. ``lane_core`` has the same ports with ``idac`` in place of clktrack, because the tracking ring's bias copy mirrors the main ring's dac reference. The lane bench simulates ``lane_core`` only. An operating point of the ``lane`` cell itself (ngspice, tt, every input at rest) solved with idac at 0.501 V and the tracking ring connected.

After the segments, the lane bench runs the tracking ring alone at the corner (``surotor/trackcurrent.py``). The deck holds bias, with the main dac's and the replica's diodes on idac and irep, and the tracking ring with its bias copy on a supply of its own, on the frequency code that the logic found, with every injector off and the reference running. The ring starts from ringchar's snapshot, settles for 16 ns and is averaged over two whole clktrack periods. The bench prints the energy of ``lane_core`` (``energy_lane_core_pj_per_bit``), the tracking ring's current (``track_supply_ma``) and its energy (``energy_track_pj_per_bit``) apart, and ``energy_pj_per_bit`` is their sum. ``clktrack_mhz`` is read from the short run.

The figures below come from scratch runs of the first segment's deck, cut to 152 simulated bits (104 compared), at tt_1v20_27c with the cells of the model bench's run (extracted ring core, schematic elsewhere) and every trim 0. Each pair ran side by side with one ngspice thread each, and the tracking ring's run on its own.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (frequency, rotator)
     - CPU s
     - Time points
     - Newton iterations
     - Energy (pJ/bit)
     - clktrack (MHz)
   * - lane deck with the tracking ring (commit 1b956b6)
     - 45, 0
     - 254.2
     - 4024
     - 19115
     - 9.781
     - 125.432
   * - ``lane_core`` deck, beside it
     - 45, 0
     - 176.1
     - 4026
     - 18883
     - 7.525
     - not simulated
   * - lane deck with the tracking ring (commit 1b956b6)
     - 44, 60
     - 226.0
     - 4028
     - 19127
     - 9.782
     - 124.322
   * - ``lane_core`` deck, beside it
     - 44, 60
     - 166.4
     - 4021
     - 18840
     - 7.527
     - not simulated
   * - tracking ring alone, 16 ns of settling and two periods
     - 44
     - 16.7
     -
     -
     - 2.252 (3.753 mA)
     - 124.288

Every lane deck read 0 bit errors in 104 and 0 edge-word errors in 52. ``lane_core`` took 0.693 and 0.736 of the CPU time of the deck with the tracking ring beside it, 1.09 to 1.16 against 1.49 to 1.67 CPU s a simulated bit. On code 44, ``lane_core`` and the short run add up to 9.779 pJ/bit against 9.782 for the deck with the tracking ring, and the short run's clktrack is 0.03 % below the one in the lane deck. On code 45 the tracking ring alone read 3.752 mA (2.251 pJ/bit) and clktrack at 125.385 MHz over the kept window, 9.776 pJ/bit in all against 9.781. The short run's CPU figure includes the Python process that runs it.

The lane bench at tt_1v20_27c (``signoff sim signoff/lane.toml lane``, extracted ring core, schematic elsewhere) then read 0 bit errors in 512 and 0 edge-word errors in 253 on frequency code 44 and rotator code 60, a vertical eye of 264.26 mV against the model's 268.85 mV on the same bits (1.73 %), 7.526 pJ/bit for ``lane_core``, 3.753 mA or 2.252 pJ/bit for the tracking ring and 9.778 pJ/bit in all, clktrack at 124.288 MHz, 1.163 CPU s a simulated bit in the lane transient and 16.3 CPU s for the tracking ring's run.

The tracking ring's current falls from the start by 0.4 % over the first 30 ns, and its clktrack frequency by 0.2 % (a 56 ns run at code 45, periods from 5.8 ns on: 3.767, 3.759, 3.754, 3.750, 3.751 and 3.750 mA, and 125.61 to 125.37 MHz). Averaged from 8 ns over two periods, the window reads 0.17 % above the settled current and took 19.3 CPU s for the whole 56 ns, and 16 ns of settling brings this to 0.05 %, which is kept.

Tracking ring in the model
--------------------------

The model's tracking ring sits at ``track_offset_pct`` above the main ring's free-running frequency on the same code. The clock path characterisation (``surotor/ringdrift.py``) measures it beside the drift runs with both rings on code 40, every injector off and the reference running, as freq_pick counts them (``trackchar.both_rings``), and the model bench writes it into the parameter file. The added run took 22.4 CPU s beside 9.5 CPU s for one of the drift runs (both decks of the lane bench's run at tt, run again on their own), about 5 % of the characterisation's 484 to 497 CPU s. At tt_1v20_27c (``make model_params``) it read -0.145 % (481.015 MHz against 481.713 MHz), and ``tests/cases/model_tt.params`` was regenerated with it. The logic bench (``python3 benches/logic.py``) on that file ran 19 cases with no failed check and trained in 67.558 us.
