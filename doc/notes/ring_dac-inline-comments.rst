Comments after a device card broke the cell list
================================================

The first ``signoff sim`` of ring_lock at tt_1v20_27c stopped before simulating with "the schematic of ring_dac has no .subckt uA, which ring_dac uses".

Cause
-----

The size reasons were written after the device on the same line, behind a ``*``. Only a ``*`` in the first column starts a comment, so the words of the reason were read as further nodes of the instance, and the last one as a subcircuit name.

Fix
---

Every size reason in ring_dac, ring_core and replica is a comment line of its own above the device or group.
