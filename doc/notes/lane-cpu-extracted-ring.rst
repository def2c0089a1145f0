Lane CPU time with the extracted ring core
==========================================

With the ring core drawn, the lane bench run with ``signoff sim`` at each corner printed 2.77, 2.64 and 3.13 CPU seconds a simulated bit at tt, ss and ff, against 1.11, 1.05 and 1.23 in the clean-clone CI run at commit 07ee02d, and the model bench's block runs took about three times their CPU seconds of that run.

Cause
-----

Magic's netlist of the ring core holds 1236 devices, since every finger of a multi-finger device and every bank unit is a device of its own, and the clock path with it took about twice the time of the schematic's. Joined into one instance for each set of parallel fingers (``make extract``), it holds 167, and the extraction is then not the cause of the rest. A 25 ns cut of the lane's first segment at ff, run on one thread on the machine of these runs, took 162.6 CPU seconds with the joined extracted ring, 208.7 with the present schematic ring and 184.4 with the schematic ring of commit ee3a1a3, so the extracted ring costs no more than the schematic on this machine. The cut with the ring of commit ee3a1a3 costs 3.7 CPU seconds a simulated bit with its operating point included, where the CI run at 07ee02d, on another machine, averaged 1.23 over whole segments of the same lane, so most of the rise comes from the machine and not from the design.

Fix
---

The benches simulate the joined netlist (``python3 -m surotor.netlist``), which keeps every wiring capacitor and the summed junction areas of each device. The CPU figures of the datasheet name the run that made them.

The clean-clone CI run at commit 643ce5e on the same machine printed 2.70, 2.56 and 3.06 CPU seconds a simulated bit at tt, ss and ff and took 67 minutes of wall time on 8 cores, with the lane's segments starting 20 minutes in. The niced ring benches and the ring pick, which waited for cores behind the lanes, ran out of their 15-minute time-outs in an earlier run and now have 45 to 60 minutes. CI misses its 30-minute aim on this machine.

Magic's netlist as extracted, before the fingers were joined, also stopped ring_free at ff_1v26_m40c run at 125 C with "Timestep too small" at a frequency-code step 80 ns into its first survey run (trouble at the band1 source). The same deck ran through with the joined netlist, and with 500 ohm in series with every control source, so it was not the joining alone that mattered; the cause was not found, and the benches simulate the joined netlist.
