Silent case passed without the rule for silent words
====================================================

The silent case ran with the far end's victim switched off (``+silent=1``). It was expected to fail on the logic of a PRBS checker that accepts a stream of zeros, but its checks hold whether or not the checker has that rule.

Cause
-----

With the victim off, the line still carries both aggressors' crosstalk, and the slicers decide it as random bits. Random bits break the taps, so the checker never locks whatever it does with silent words. A line at 0 mV with the aggressors off as well gives random bits too, because the slicers' noise (1.2 mV rms with the front end's) is far above the residual offsets after calibration (about 0.1 mV).

Fix
---

The case now stops the far end's transmitter at 0 from its first bit (``+victim_stop_ui=0``) and turns both aggressors off (``+aggressors=0``). The slicers then see about -256 mV and every word after calibration is zero, which the case checks (``input_zero``, from the ninth word after ``cal`` falls, as the last words of the calibration are still in the gearbox). Without transitions the CDR takes no vote, so training ends from CDR with cause cdr after the 7500-cycle time-out, and ``no_prbs_lock`` is the one check that depends on the rule. The first run of the new case failed ``input_zero`` with 3 words not zero of 7759, all of them within the first words after ``cal`` fell, which led to the nine-word wait. On the checker without the rule (``tests/faults/logic_prbs_zero_rule_removed.patch``) the case fails ``no_prbs_lock`` (the table of deliberate test bugs under Verification lists the run).
