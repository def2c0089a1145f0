Receive words case passed with its outputs swapped
==================================================

The first version of the rx_words case sent PRBS7 and compared ``rx_data`` with the sent bits, then set CTRL.pattern with CTRL.prbs31 to compare ``rx_data`` with the generator's PRBS31. On a copy with ``rx_data`` taking the generator's word without CTRL.pattern and the slicers' word with it, and ``rx_edge`` taking the data word (``tests/faults/logic_rx_outputs_swapped.patch``), ``rx_data_sent`` still passed. ``rx_data_pattern`` failed (no word of the generator's PRBS31 seen) and ``rx_edge_sent`` failed (2161 of 4255 edges between equal bits unlike them). In the next version ``rx_edge_sent`` took its alignment from ``rx_data``, and on the same copy it then failed only because no alignment was found, with no edge compared.

Cause
-----

The generator sends PRBS7 from the same polynomial as the far end, so its words match the received PRBS7 stream at some alignment, and the case found that alignment in the history of the sent bits. An alignment taken from ``rx_data`` ties the edge check to the data check, so a fault of ``rx_data`` hides one of ``rx_edge``.

Fix
---

The far end sends PRBS31 and training checks PRBS31. After 256 words the case sets CTRL.pattern and clears CTRL.prbs31, so the generator restarts from the PRBS7 seed, and the case compares 257 words with PRBS7 from that seed. ``rx_edge`` takes its own alignment from four words that must equal the sent bits wherever the two bits around an edge are equal. On the swapped copy all three checks fail, ``rx_edge_sent`` with none of 4232 crossings late, and on the logic of 2898d95 the case passes with both alignments 78 bits behind the transmitter.
