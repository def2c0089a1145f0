cml2cmos delay mismatch beyond the input pair
=============================================

Bench ring_mismatch ran 30 mismatch samples of the clock path at tt_1v20_27c on the drawn ring (design note "Clock spacing under mismatch on the drawn ring"), and every sample missed the 18 ps spacing line. The buffers' delay deviated by 7.00 ps sigma in those samples, and runs with the kit's mismatch in single blocks put most of it in the cml2cmos buffers beyond their input pairs. The device that set it had not been found.

Cause
-----

A scratch deck drove cml2cmos copies from 0.165 V sine waves at 500 MHz (the ring's swing, ``vdd - 0.23`` common mode) through 1 kohm per side, each into 60 fF, and read the output's mid-rail crossing after 40 ns. Under ``.option seed=1`` every copy draws its own mismatch, so one run gives many samples. Each run kept the kit's mismatch in one device group and set ``mm_ok=0`` on every other instance of the buffer. The figures are the sigma over the copies of the output crossing, which equals that of the delay from the input crossing to within 0.04 ps.

.. list-table:: cml2cmos delay sigma by device group, tt_1v20_27c, schematic
   :header-rows: 1

   * - Group kept
     - Devices
     - Copies
     - Rising (ps)
     - Falling (ps)
   * - every device
     -
     - 100
     - 5.43
     - 6.75
   * - input inverters
     - xn1p, xp1p2, xn1n, xp1n2
     - 100
     - 3.60
     - 4.84
   * - their NMOS alone
     - xn1p, xn1n
     - 40
     - 3.83
     - 5.09
   * - their PMOS alone
     - xp1p2, xp1n2
     - 40
     - 1.73
     - 0.83
   * - output chain
     - xn2, xp2, xn2d, xp2d, xn3, xp3
     - 100
     - 2.18
     - 3.17
   * - second inverter alone
     - xn2, xp2
     - 40
     - 1.80
     - 3.30
   * - its dummy alone
     - xn2d, xp2d
     - 40
     - 0.10
     - 0.04
   * - output inverter alone
     - xn3, xp3
     - 40
     - 1.48
     - 1.30
   * - second pair
     - xp2p, xp2n
     - 100
     - 1.98
     - 2.30
   * - back-end bias
     - xnr, xpr, xnbp, xpbp, xnbn, xpbn
     - 100
     - 1.79
     - 2.98
   * - its replica alone
     - xnr, xpr
     - 40
     - 0.69
     - 3.04
   * - its pseudo-resistors alone
     - xnbp, xpbp, xnbn, xpbn
     - 40
     - 1.59
     - 1.60
   * - input pair
     - xp1p, xp1n
     - 100
     - 1.39
     - 1.42
   * - cross-coupled pair
     - xnxp, xpxp, xnxn, xpxn
     - 100
     - 1.02
     - 0.92
   * - input coupling and bias
     - xcp, xcn, xrbs, xpbr, xrbd, xgbp, xgbn
     - 100
     - 0.64
     - 0.60
   * - first-stage tail and loads
     - xrtail1, xrl1p, xrl1n
     - 100
     - 0.25
     - 0.37
   * - second-stage tail and loads
     - xrtail2, xrl2p, xrl2n
     - 100
     - 0.24
     - 0.56
   * - back-end coupling
     - xcp2, xcn2
     - 100
     - 0.01
     - 0.01

The NMOS of the input inverters (1.6 by 0.26 um, about 6 mV of threshold sigma in the kit against 2.4 mV for their PMOS) set the largest share. The back end's gate swings about 0.3 V at 500 MHz, near a sine, so a millivolt of trip-point offset moves the edge by about a picosecond. The second inverter at minimum length, the second pair and the pseudo-resistors follow, and no single group holds more than half of the variance. The input pair's 1.39 ps agrees with the 1.53 ps rms of the clock-path run that kept the input pairs alone.

Fix
---

None taken: the buffer in ``spice/cml2cmos.sp`` is unchanged. The candidates below were measured and the best of them (U) was carried to the clock path, where it did not clear the line.

Every candidate was run in the same deck with every device's mismatch kept, 40 copies under seed 1, so the candidates draw the same numbers scaled by their own sizes. The delay and supply current are those of one copy without mismatch in the same run.

.. list-table:: cml2cmos candidates, 40 copies, tt_1v20_27c, schematic
   :header-rows: 1

   * - Candidate
     - Rising delay (ps)
     - Rising sigma (ps)
     - Falling sigma (ps)
     - Current (uA)
   * - buffer before this change
     - 447.8
     - 4.84
     - 6.49
     - 466.9
   * - A: input inverters, replica and cross-coupled pair at four times the area (length 0.52 um), back-end coupling 294 fF
     - 662.7
     - 4.69
     - 5.96
     - not read
   * - C: A with xn2, xp2 and their dummy twice as wide and the second pair at 12 um
     - 683.8
     - 4.06
     - 5.37
     - not read
   * - E: C with the pseudo-resistors at 0.32 by 1 um and xn2, xp2 at 0.26 um length and twice the width
     - 711.0
     - 3.69
     - 4.92
     - not read
   * - P: pseudo-resistors alone at 0.32 by 1 um
     - 451.1
     - 4.65
     - 6.43
     - 467.5
   * - Q: P with the input inverters, replica and cross-coupled pair twice as wide at 0.26 um, xn2, xp2 and their dummy twice as wide, back-end coupling 294 fF
     - 473.1
     - 3.69
     - 5.03
     - 564.7
   * - R: Q with the second pair at 12 um
     - 513.1
     - 3.55
     - 4.80
     - 587.4
   * - S: Q with the second-stage loads at 4 kohm
     - 475.1
     - 3.57
     - 4.86
     - 550.3
   * - T: Q with the second stage at twice the current into half the load, second pair at 12 um
     - 489.6
     - 3.71
     - 5.03
     - 786.0
   * - V: S with xn2 and its dummy at 3 um, xp2 and its dummy at 1.6 um
     - 469.9
     - 3.52
     - 4.99
     - 550.4
   * - U: V with the pseudo-resistors at 0.64 by 1 um
     - 470.9
     - 3.68
     - 5.22
     - 556.8

Longer input inverters (A) slowed the back end by more than 200 ps and gained almost nothing, because the slower edges at the inverter outputs made the output chain more sensitive. A steeper edge into the back end from more second-stage current (T) did not help either. Candidate S read 49.14 % duty cycle in the cml2cmos bench at tt, with the rising delay 17 ps behind the falling one, so xn2 and its dummy were set to 3 um and xp2 and its dummy to 1.6 um (candidate V). V read 3.52 and 4.99 ps in the 40-copy run, and 50.19 % duty cycle at tt. In bench ring_lock at ss_1v14_125c, however, V lost lock at codes 0 and 4 on drift alone (1.37 and 1.50 ps against the 1.0 ps limit, spacing 13.17 ps), where the buffer before the change drifted 0.70 and 0.73 ps and held lock. A scratch transient of one buffer at ss, 1.14 V and 125 C read V's duty cycle 0.11 % apart between 40 and 120 ns, against 0.04 % for the buffer before the change. The larger back-end coupling caps behind pseudo-resistors of the same width-to-length ratio had doubled the time constant of the gate bias. With the pseudo-resistors at 0.64 by 1 um (candidate U) the same transient moved 0.02 %, and ring_lock at ss_1v14_125c read drift 0.65 and 0.64 ps, spacing 12.97 ps and locked (131 CPU s, against 136 CPU s for the buffer before the change in the run just before, which read 0.70 and 0.73 ps and 13.11 ps). In the 40-copy run U reads 3.68 and 5.22 ps, 24 and 20 % below the buffer before the change, against the aim of one half. The input coupling caps and the input pair are not changed, so the load that each ring node sees stays the same.

.. list-table:: cml2cmos bench, schematic, candidate U with the buffer before the change in parentheses
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - duty cycle at 0.33 V (%)
     - 50.30 (50.02)
     - 51.40 (50.72)
     - 50.00 (49.86)
   * - worst duty error over the three swings (%)
     - 0.52 (0.19)
     - 1.62 (0.90)
     - 0.16 (0.23)
   * - rising delay (ps)
     - 462.4 (439.3)
     - 614.0 (601.4)
     - 333.2 (306.4)
   * - falling delay (ps)
     - 468.4 (439.7)
     - 642.1 (615.9)
     - 333.3 (303.7)
   * - delay change from 0.28 to 0.38 V swing (ps)
     - 37.6 (36.5)
     - 49.2 (50.1)
     - 29.7 (26.8)
   * - output rise, 10 to 90 % (ps)
     - 70.6 (77.6)
     - 97.3 (107.2)
     - 50.9 (57.0)
   * - supply current (uA)
     - 551 (461)
     - 446 (375)
     - 735 (593)

Nine buffers draw about 0.8 mA more at tt, about 0.5 pJ/bit. The duty cycle at ss moves 0.7 % further from 50 % than before, because xn2 and xp2 were balanced at tt only.

Clock path
----------

Bench ring_mismatch ran the clock path at tt_1v20_27c with the ring core extracted, over the 64 rotator codes, with three of the candidates and the buffer before the change:

.. list-table:: ring_mismatch, extracted ring core, tt_1v20_27c
   :header-rows: 1

   * - Run
     - Result
   * - candidate S, ``--samples 4 -j 2``
     - worst spacing 28.06, 32.21, 26.56 and 23.63 ps (27.61 ps mean), every sample over 18 ps and two failing the lock check, frequency code 44 in all four. A clock deviates by 4.30 ps sigma (12.89 ps at 3 sigma), the buffers' delay by 4.61 ps and the ring nodes by 2.30 ps. 309 to 338 ngspice CPU s a sample, 650 s of wall time
   * - candidate V, ``--samples 4 -j 2``
     - worst spacing 27.32, 32.28, 26.24 and 22.23 ps (27.02 ps mean), every sample over 18 ps and three failing the lock check, frequency code 44 in all four. A clock deviates by 4.29 ps sigma (12.87 ps at 3 sigma), the buffers' delay by 4.51 ps and the ring nodes by 2.28 ps. 320 to 322 ngspice CPU s a sample, 646 s of wall time
   * - candidate V, ``--samples 0``
     - frequency code 44, residual -0.235 %, worst spacing 17.31 ps over the 64 codes (at code 38), 3.68 and 13.16 ps at codes 0 and 4, locked; 327 CPU s
   * - candidate U, ``--samples 4 -j 2``
     - worst spacing 28.99, 32.87, 27.41 and 24.49 ps (28.44 ps mean), every sample over 18 ps and two failing the lock check, frequency code 44 in all four. A clock deviates by 4.59 ps sigma (13.77 ps at 3 sigma), the buffers' delay by 4.78 ps and the ring nodes by 2.28 ps. 314 to 341 ngspice CPU s a sample, 664 s of wall time
   * - candidate U, ``--samples 0``
     - frequency code 44, residual -0.238 %, worst spacing 17.40 ps over the 64 codes (at code 30), 3.95 and 12.80 ps at codes 0 and 4, locked; 318 CPU s
   * - candidate S, ``--samples 0``
     - frequency code 44, residual -0.235 %, worst spacing 16.58 ps (at code 14), 3.17 and 12.82 ps at codes 0 and 4, locked; 308 CPU s
   * - buffer before the change, ``--samples 0``
     - frequency code 44, residual -0.240 %, worst spacing 17.13 ps over the 64 codes (at code 30), 4.36 and 13.13 ps at codes 0 and 4, locked; 307 CPU s. The ring's own 16.06 ps in the note on the drawn ring was read before the ring core was redrawn

Samples 1 and 2 on the buffer before the change read 31.12 and 40.23 ps on the same drawn ring (design note "Clock spacing under mismatch on the drawn ring", runs on 76e8d6a), against 28.99 and 32.87 ps with candidate U. Over four samples a clock's sigma falls from 5.80 ps (the 30 samples of ``doc/ring_mismatch.txt``, on the ring before its redraw) to 4.59 ps and the buffers' from 7.00 to 4.78 ps, and the design's own worst spacing moves from 17.13 to 17.40 ps, but the mean worst spacing falls only from 30.16 to 28.44 ps. This is not a clear gain for 0.8 mA and 0.7 % of duty cycle at ss, so candidate U was not taken, no 30-sample run was made, and ``doc/ring_mismatch.txt`` and the model's ``ring_spacing_mismatch_ps`` are left as they were. The bench's cost a sample is about the same, 318 CPU s for candidate U without mismatch against 307 CPU s for the buffer before the change, run some minutes apart on the shared machine and not side by side. The four-sample sigmas are rough, and sample 4 is not compared because the earlier figure for it comes from the ring before the redraw.

What remains
------------

This is the second recorded attempt on the clock spacing under mismatch, after the preamp buffer (note "cml2cmos buffers spread the clocks under mismatch"). The line still fails in every sample. The buffers' delay mismatch is spread over the input inverters, the output chain, the second pair and the back end's bias, and each step of area that halves one group's share slows the back end, which makes the others more sensitive. Halving the buffers' sigma in this topology would need a steeper edge at the input inverters from a faster preamp, and candidate T shows that current alone does not give it. The design's own pattern leaves only 0.6 to 0.9 ps of the 18 ps line on this ring, so even a buffer without mismatch would leave the ring nodes' 2.3 to 3.1 ps sigma to spread the gaps past it. A per-clock delay trim set at training, for example a small switched capacitor on each buffer's ``mid`` node stepped by the logic, would remove the static part of a clock's deviation (4.56 of 4.59 ps sigma in the candidate U samples), which is almost all of it. The logic would need a reading of each clock's place at training, and whether the lane can give one was not examined here.
