Ring node wiring far above the 5 fF the fixed capacitor assumed
===============================================================

The fixed capacitor of the schematic (148 fF) was sized with about 5 fF of wiring on each ring node. The first layout that passed DRC and LVS, a row of stages 0 to 3 with eight unshielded ring tracks across the full width, read 56 to 57 fF of wiring on every node (signoff extract, Magic, capacitance only). Of this, 15 to 22 fF coupled the node to other ring nodes, and the couplings differed from node to node, with the end stages' sheets and the end tracks of the bundle missing a neighbour.

Cause
-----

Magic's capacitance to the substrate follows the perimeter of each conductor, 30 to 40 aF for every micron of edge, and spacing or shields hardly lower the total. A node's wiring is set by its lengths. These are the ring track (about 80 um), the output and input spines through the pairs and the bundle (about 105 um of Metal3), the drain and gate lines at the pairs, and the TopMetal1 sheet of the fixed capacitor and bank (about 130 um of edge). The drain and source columns that the PCells draw side by side couple each node to its tails by about 8 fF.

Fix
---

Every node now has the same surroundings, so that the coupling cannot bend the phase spacing. The stages are placed in the order 0, 3, 1, 2, so that every ring track spans three stage pitches, all of one length. Each track has a vss shield on either side. A vss line separates each output spine from the input spine beside it. A vss TopMetal1 shield stands at every stage boundary, and the two sheets of a stage are 4.92 um apart. Both injector lines come up on either side of every stage and change places between the injector rows, so every node couples to injp and to injn alike (ring_core-layout-injector-balance). The extracted ring of that drawing couples each node to the others by 7.25 to 7.42 fF in the same pattern for every node (12.04 to 12.35 fF with each coupling weighted by one minus the cosine of the phase difference), and puts 48.1 to 48.9 fF of fixed wiring on each node besides the 10.0 fF to its own bank's bottom plates.

The fixed capacitor is 44 fF smaller in the schematic and the layout, 8.29 um square (104 fF), so that the wiring takes the place of the capacitance it removed. The clock path's estimated wire load on each ring node went from 15 to 10 fF, because the 5 fF of bank wiring in it is now extracted.

Simulated on the extracted ring with N1 = 14, the ring runs slower than the plain sum of the wiring suggested, because the coupling between nodes weighs more than its sum. At ss_1v14_125c code 63 counts 497.4 MHz, so the pick leaves 0.52 % there against the 0.63 % row (bench lane's characterisation, signoff sim). A smaller fixed capacitor would raise the reach and the span but also the largest step at ss and -40 C, which has 0.007 % to spare (ring_core-layout-bank-low-bits).
