Shared clock buffer lowered the characterised step
===================================================

The first slicer characterisation searched the thresholds at t = -31, 0 and +31 with three slicers in one deck. At tt_1v20_27c it read a mean trim step of 2.10 mV and a range of 65.1 mV, where the slicer_trim bench read 2.33 mV and 72.1 mV at the same common mode.

Cause
-----

The three slicers shared one two-inverter clock buffer, which then carried three times the 16.6 fF of clock load that it carries in the bench. The slower clock edge changes how long the pair integrates before the latch takes over, and the trim step follows it.

Fix
---

Each slicer in the characterisation has its own buffer from the common 50 ohm source. The characterisation now reads 2.326 mV and 72.11 mV at tt_1v20_27c. The lane drives each slicer's clock from a cml2cmos output with 30 fF of wire, whose edge differs from the benches' buffer, so the lane's own trim step can differ by a few per cent.
