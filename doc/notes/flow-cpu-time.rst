Flow run too long for every sign-off
====================================

The first complete flow run, on the RTL of commit 3e630d9, took 38.3 CPU minutes (1258 s of wall time on two threads): 6.0 minutes at the clock tree step, 9.6 at global routing and 19.2 at detailed routing, against a budget of well under 15 CPU minutes for a run in every sign-off.

Cause
-----

Three things added up. The figures below come from that run and from reruns of its later steps on one thread.

- Timing repair ran on two threads and spent 2.7 times the CPU of one thread for the same repairs: the clock tree step took 359 CPU seconds on two threads and 130 on one, from the same placement.
- The repair works through every endpoint of the CDR stage that misses 6.4 ns by about 3.7 ns at the slow corner (note flow-clk125-period), which no sizing or buffering reaches: 148 s after the tree and 185 s after global routing on one thread.
- The detailed router's first three iterations each rework the whole block, 3.5 to 4.5 CPU minutes each, whatever their violation count. Global routing had put almost every net on Metal2 and Metal3 (Metal4 1.2 % and Metal5 0.6 % of their capacity), and the first iteration left 2147 violations, most of them spacing and shorts on Metal2 beside the pins. Pin access, once for global routing and once for detailed routing, took another 2 CPU minutes each time.

Fix
---

The bench runs the flow to global routing on one thread and detailed routing on two, whose CPU does not grow with threads (13:04 CPU minutes on two threads against 13:10 on one, same placement). Global routing leaves 30 % of the capacity of Metal2 and Metal3 and 80 % of Metal4 and Metal5 in place of 70 % everywhere, so the longer nets move up. From the same clock tree the first iteration then left 1479 violations and detailed routing took 9:52 CPU minutes against 13:10. Leaving 50 % and 90 % gave 11:57.

Two other settings made things worse and were dropped. At 65 % core utilisation and a placement density of 0.72, global routing failed with congestion after the timing repair (``GRT-0116``). One site of padding on each side of every cell gave 1927 violations after the first iteration, which took 5:09 CPU minutes against 4:26.

The flow bench then took 23.8 CPU minutes outside ``signoff`` (``python3 benches/flow.py``) and 27.6 and 25.2 CPU minutes in two runs of ``signoff sim signoff/lane.toml flow --corner tt_1v20_27c`` on the same netlist, with the machine's load average at 3 to 5 of its 8 cores. The budget is still missed. About 5 of those minutes are the repair of the CDR stage, which a stage that closes would not need, and the rest is the flow's cost for 7454 cells: two pin-access passes, three full detailed-routing passes, and the timing repair and global routing.
