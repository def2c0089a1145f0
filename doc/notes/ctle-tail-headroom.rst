CTLE tails at the edge of saturation at the slow corner
=======================================================

The first CTLE had 210 um by 1 um tails and 290 ohm loads. At ss_1v14_125c the ctle_ac operating point put CTLE2's tail at 0.24 V of drain voltage against a saturation voltage of 0.24 V, and each stage drew 1.93 mA instead of 2.0.

Cause
-----

CTLE2's input common mode is CTLE1's output common mode, vdd less 0.32 V at ss with the slow rppd corner, and the input pair needs 0.59 V of vgs. That left 0.24 V for the tail.

Fix
---

The tails became 294 um by 0.5 um (3.4 uA/um), whose saturation voltage at ss is 0.19 V. The frontend_eye bench then showed a main cursor of 323 mV at tt, well above the 200 mV that the vertical-eye budget needs, so the loads went down to 230 ohm. That lifts every common mode by 60 mV, and the termination's ``vcm`` moved to 0.8 vdd to stay with CTLE1's output. At ss the tails now have 88 mV (CTLE1, behind its cal switch) and 112 mV (CTLE2) above saturation.
