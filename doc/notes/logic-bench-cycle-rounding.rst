Bench read every window one cycle long
======================================

The first run of the repaired prbs7 case failed ``lock_counts`` (1024 and 1024 edges in windows of 1025 and 1025 cycles) and ``time_register`` (7366 cycles against 7367 from the state bus).

Cause
-----

The bench turned a time into ref125 cycles with ``int'(x + 0.5)``. A cast of a real to an integer in SystemVerilog already rounds to the nearest integer, so every exact count of cycles came out one high.

Fix
---

The bench casts the ratio alone. The windows then read 1024 cycles and TRAIN_TIME equals the bench's 7366 cycles.
