Bench variables initialised once, before the parameters
=======================================================

Two scratch runs of the logic bench with the tracking cases failed before their first check. In the first, every case stopped at time zero with "key response_step_ps given twice" from the parameter file. In the second, track_step counted a frequency step on every clk125 edge (12503 steps over 12503 edges), each from code 45 to code 0, with the CDR's phase off by about 27 LSB at the first.

Cause
-----

Verilator runs the initialiser of a declaration as a static initialiser, once, before any initial block, and that holds for a declaration inside a ``begin`` block of an ``always`` or ``initial`` process too. The temperature's declaration ``real temperature_c = number_of("ring_table_c")`` read the parameter file before the package's own initialisers had run, and they then cleared the file's name, so the next read loaded the file a second time. The step monitor's ``logic [5:0] code_now = {band, fine}`` was set once at time zero, to 0, and never again.

Fix
---

Every such variable is declared without a value and assigned as a statement: the temperature in an initial block of the bench (and of ``lane_open`` and ``lane_closed``), the monitor's values at the top of its block.
