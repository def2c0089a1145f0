cml2cmos buffers spread the clocks under mismatch
=================================================

Bench ring_mismatch ran 30 mismatch samples of the clock path at tt_1v20_27c. Every sample failed the lock check by its spacing limit, with 64.3 ps of spacing error on average and 92.3 ps at worst against 18 ps, while the nominal clock path reads 14.51 ps. The period and every phase were steady in all 30 samples, so the rings were locked but their clocks were unevenly spaced.

Cause
-----

The ring nodes themselves hold within 28.3 ps, and a node's deviation from its place has a sigma of 3.1 ps. The delay of each cml2cmos buffer has a sigma of 25.6 ps. Each buffer's input inverters (0.8 and 1.6 um by 0.13 um) are biased at the trip point of a separate replica of the same size, so the mismatch between the replica and the input inverter moves the gate's bias off the inverter's own trip point. The kit's mismatch models give these devices about 12 mV (NMOS) and 4.8 mV (PMOS) of threshold sigma, which puts about 9 mV of sigma between the two trip points. The ring's near-sine swing (340 mV at tt, 92 % of it at the gate) crosses at about 0.49 mV/ps, so each buffer's edge moves by about 19 ps for one sigma, before the later stages add their share.

Fix
---

The buffer now switches on the ring's own differential crossing. A PMOS pair (2.5 by 0.25 um) is AC coupled from the ring nodes through 96 fF and biased from a scaled half of its own stage. A second PMOS pair (6 by 0.13 um) clips near 0.3 V a side, and both stages have rppd tails and loads. The second stage is AC coupled into the replica-biased back end, whose input inverters are 1.6 and 3.2 by 0.26 um, so the replica's mismatch to the inverters is divided by the preamp's gain. The buffer has 27 MOS devices and draws 461 uA at tt against 112 uA. Both buffers were run with the cml2cmos bench in fixed-seed mismatch runs at tt (schematic, three buffers a sample), and the preamp buffer also with ring_mismatch (30 samples at tt, schematic):

=========================================  ================  =============
Figure                                     replica buffer    preamp buffer
=========================================  ================  =============
rising delay sigma, cml2cmos bench (ps)    25.3, 21.6, 13.8  3.7, 5.7, 3.7
samples of the cml2cmos bench              12                16
mean spacing error, ring_mismatch (ps)     64.3              26.75
worst spacing error, ring_mismatch (ps)    92.3              39.05
3 sigma of a clock's deviation (ps)        71.5              15.61
buffer delay sigma in the clock path (ps)  25.6              6.58
ring node sigma (ps)                       3.1               3.12
samples locked                             0 of 30           3 of 30
=========================================  ================  =============

The buffer's own mismatch falls four times, and the clock path's spread is then set as much by the ring nodes as by the buffers. The model's ``ring_spacing_mismatch_ps`` falls from 71.5 to 15.6 ps. The costs are about 3.1 mA more for the lane's nine buffers, the span at ff and 125 C falling from 1.6159 to 1.6077 against the 1.6 row, more delay at 0.33 V at ss (601 against 550 ps) and at ff, 125 C and 1.14 V (440 against 340 ps), and a nominal spacing at rotator code 4 that is left to the ring's own nodes (16.83 ps at tt against 14.51 ps, see the note "Locked spacing at n = 4 leans on the buffer's swing sensitivity"). Most mismatch samples still fail the 18 ps lock line, which stays open as phase_mismatch.
