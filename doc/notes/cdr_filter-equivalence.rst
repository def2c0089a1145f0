Formal equivalence of the CDR stage did not finish
==================================================

Yosys's ``equiv_make`` and ``equiv_simple`` proved 201 of the 203 signals that the restructured CDR stage (filter and decoder) shares by name with the reference stage, in which a register stands for the gearbox's word register. ``vote_up`` and ``vote_down`` stayed open: ``equiv_induct -seq 3`` ran 15 minutes and ``equiv_simple -seq 3`` 13 minutes without an answer, and SymbiYosys with ABC's ``pdr`` on the two stages side by side timed out in its fourth frame after 220 s and had no answer after 15 minutes. Each run was stopped.

Cause
-----

The two votes are the sign of the same sum, late minus early over 16 pairs and the held word, formed by different adder trees: two 16-input counts added to the held counts and compared in the reference, eight counts of two pairs from the word's previous cycle and one signed held count in the restructured filter. Proving two such trees equal takes the SAT solver through the carries of both, and the held word brings in a second word's trees.

Fix
---

The CDR stage is compared with its reference by simulation (``tests/logic/cdr_equiv_tb.sv``), over every CDR_GAIN setting with CTRL.cdr_slow on and off. The gearbox, the PRBS checker and freq_pick, whose changed logic SAT proves in about a second each, are compared in Yosys (``tests/logic/equivalence.tcl``).
