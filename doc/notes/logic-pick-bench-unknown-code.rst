Pick bench hung on a frequency table
====================================

``pick_tb`` with a ring table (``+table=FILE``) ran past its 300 s time-out under pytest without printing a count, although the same bench with its linear ring finished in under a second.

Cause
-----

The bench's ring takes its half period from the table at the current frequency code. Before the first edges after reset the code is unknown, the table lookup returned 0 MHz, and the half period became infinite, so clk125 never toggled again. The linear ring had converted the unknown code to 0 and run on.

Fix
---

While the code is unknown the ring runs at a half period of 4 ns, and it starts only once the bench has read its table.
