Top metal strips between bank units failed MIM.e
================================================

The first bank joined the top plates of each row of 1.73 um units with a TopMetal1 strip laid over the row. The kit's deck flagged every strip where it left a unit: MIM.e asks for 0.6 um between TopMetal1 and any MIM edge it does not cover, and a strip that crosses from one unit to the next runs within 0.6 um of both edges. A strip drawn flush with the MIM edges failed the same way at the corners.

Cause
-----

A unit of 1.73 um has no room inside it for a TopVia2, so its top plate can only leave through TopMetal1, and TopMetal1 that leaves a MIM must clear its edges by 0.6 um. Strips of TopMetal1 between rows would also need the 1.64 um spacing of that metal, which a 2.33 um unit pitch does not leave.

Fix
---

Each ring node has one TopMetal1 sheet over its fixed capacitor and its whole bank, reaching 0.6 um past every MIM, the same outline as the bottom plates in Metal5. The sheet passes MIM.e and TM1.b. Where it lies over the bottom plates beyond the MIMs it couples the node to them, about 10 fF a node spread over the six bits (Magic, extracted layout), so each unit behaves as about 3 % larger. That coupling only adds to the bank's range, since it is switched with the units.
