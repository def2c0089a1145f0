Weak hold pmos offset code 0
============================

The first trim selects on hand-written transistors were NAND gates of the magnitude bit and the side's enable, with the enable's pull-down shared as a foot and the enable's pmos made weak (0.15 um by 0.5 um) beside a 1 um magnitude pmos. A scratch deck at tt with 0.956 V of input common mode read -0.11 mV at code 0 with the sign bit low and +0.14 mV with it high.

Cause
-----

At code 0 the selects of the enabled side were held high by the magnitude pmos alone, and those of the other side by the magnitude pmos and the enable pmos together. The lower source resistance let the unused caps of the other side couple more of the integrating node's fall, as in the NAND selects before them.

Fix
---

The hold pmos of each select is driven by the other side's select of the same bit, so it conducts only while that select is in use. At code 0 every select on both sides is held by its magnitude pmos alone. The same deck read -0.016 and +0.016 mV, its resolution, and the trim range at tt stayed within 2 % of the OR-gate selects.
