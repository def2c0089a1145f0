Model blocks ran before their parameters were read
==================================================

The first lane model runs stamped a 2 ns word at time zero, and the ring ran its first cycles at frequency code 0 whatever the bench had set.

Cause
-----

Verilator treats an ``always @(signal)`` block without a timing control as combinational logic. It evaluated the CTLE's and the slicers' strobe handshakes and the ring's control decoder at time zero, before the initial blocks had read the parameter file, and a bench's control values set at time zero could arrive after the decoder had looked.

Fix
---

The handshakes between channel, CTLE, slicers and demultiplexer are edge-sensitive (``posedge`` or ``negedge`` of a toggling strobe), and the ring follows its controls from a task that its initial block starts after reading the parameters and that first looks one picosecond after time zero.
