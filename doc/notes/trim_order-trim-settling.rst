Trim order read before a sign change reached the slicer
=======================================================

The first run of the trim_order bench at tt_1v20_27c counted one field whose own slicer did not follow. Slicer E3 still decided 0 with field 7 at -31.

Cause
-----

The bench took each decision at the first clock edge 0.3 ns after the trims moved. E3's edge came 0.35 ns after field 7 went from +31 to -31, and that decision still followed the old sign. The decision 2 ns later followed the new one. Every other field reached its slicer's first edge 0.5 ns or more after its change and followed.

Fix
---

Each decision is now the one made at the first clock edge 1 ns after a change, and a state lasts 4 ns. The run at tt_1v20_27c then read no field that was not followed and no slicer that moved with another field. The slicer was left as it is, because the lane's trims change only between calibration steps.
