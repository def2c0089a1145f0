cml2cmos buffers spread the clocks under mismatch
=================================================

Bench ring_mismatch ran 30 mismatch samples of the clock path at tt_1v20_27c. Every sample failed the lock check by its spacing limit, with 64.3 ps of spacing error on average and 92.3 ps at worst against 18 ps, while the nominal clock path reads 14.51 ps. The period and every phase were steady in all 30 samples, so the rings were locked but their clocks were unevenly spaced.

Cause
-----

The ring nodes themselves hold within 28.3 ps, and a node's deviation from its place has a sigma of 3.1 ps. The delay of each cml2cmos buffer has a sigma of 25.6 ps. Each buffer's input inverters (0.8 and 1.6 um by 0.13 um) are biased at the trip point of a separate replica of the same size, so the mismatch between the replica and the input inverter moves the gate's bias off the inverter's own trip point. The kit's mismatch models give these devices about 12 mV (NMOS) and 4.8 mV (PMOS) of threshold sigma, which puts about 9 mV of sigma between the two trip points. The ring's near-sine swing (340 mV at tt, 92 % of it at the gate) crosses at about 0.49 mV/ps, so each buffer's edge moves by about 19 ps for one sigma, before the later stages add their share.

Fix
---

None in the circuit so far. At tt the nominal clocks already take 14.5 ps of the 18 ps line, which leaves 3.5 ps at 3 sigma for the gap between two clocks, or about 0.8 ps of sigma for each clock. The spread falls only as the square root of the input inverters' and the replica's gate area, so area alone would need several hundred times the present one, far more than the ring nodes can drive (cml2cmos stops switching at 0.28 V and -40 C at ss). A delay trim for each clock, or a buffer whose switching point does not rest on a separate replica, has not been tried. The model states the error as ``ring_spacing_mismatch_ps``, 71.5 ps, which closes the estimated horizontal eye at tt from 0.415 to 0.131 UI.
