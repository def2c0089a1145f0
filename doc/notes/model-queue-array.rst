Aggressor responses read as the victim's
========================================

The first open-loop runs of the lane model showed about 400 mV of crosstalk at the slicers, more than the victim's own main cursor, and close to half the bits in error at every rotator code.

Cause
-----

The channel model built its step responses by pushing values into an unpacked array of three queues, indexed by the loop over the victim and both aggressors. Under Verilator 5.046 each push with a variable index also landed in the queues after it, so the near-end table held 4000 values and the far-end table 6000, each starting with the victim's response. Both aggressors therefore sent PRBS31 through the victim's channel.

Fix
---

The step responses are held in a fixed two-dimensional array with a count for each stream, and no array of queues is used anywhere in the model. The test of the model's times compares the victim's value at each recorded instant with the tabled response summed in Python.
