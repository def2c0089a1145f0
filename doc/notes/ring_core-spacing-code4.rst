Phase spacing at rotator code 4 beyond 18 ps
============================================

With N1 = 2 always-on units and 15.625 uA units (Kmax = 0.25), ring_lock read a spacing error of 18.21 ps at ff_1v26_m40c and rotator code 4, against the 18 ps line of the horizontal eye budget, so the ring did not count as locked there. It read 16.83 ps at tt_1v20_27c and 17.15 ps at ss_1v14_125c, and 18.09 ps and 18.26 ps at the crossings (ss at -40 C, ff at 125 C and 1.14 V). At ff the ring's own nodes were 20.74 ps off their places before the buffers.

Cause
-----

At n = 4 the two injected nodes each carry K = 4 / (N1 + 30) of their stage's current. The node that the code leaves then crosses late by equation (16) of the lock-phase model, K / (2 - K) t_p, which is 16.7 ps for N1 = 2 (rotator lock-phase budget). Over the designs below, interpolated to zero residual, the clocks came out 1.10 to 1.14 times that figure and the nodes 1.25 to 1.30 times.

The free-running residual adds to it. A ring that runs fast by r leaves the injected pair to make up four stages' worth of difference, so the late node moves about 3 to 4 ps further for each percent, and a slow ring takes some of it away. The pick leaves up to 0.63 % either way, so the same ring reads a different error depending on the code that the pick lands on. With N1 = 2 the error reaches about 20.6 ps at a residual of +0.63 %.

In the attempts below, neither the width of the injector pairs nor the swing of the loads reduced the error.

Attempts
--------

Every figure in the table is from the schematic at ff_1v26_m40c and rotator code 4. Except where the injector pairs are the change, the pairs keep 1.2 um for each 10 uA, and the stage current stays within about 1 % of 0.5 mA, with N1 raised and the unit current lowered together. Each row is locked from the operating point on the frequency code that the bench's own pick finds, exactly as ring_lock's second run does, with the ring nodes saved. The same run is repeated with the reference 0.63 % slow and 0.63 % fast. For N1 = 2, 10 and 14 that run repeats ring_lock's own figure exactly. The settling constant is fitted, as the ring characterisation fits it, to the readings after a one-code step from rotator code 3 to 4.

=================================  =====  =========  =========  ======  ======  ==========  ==========  ========
Change                             Kmax   Eq. (16)   Code,      Clocks  Nodes   Clocks,     Clocks,     Settling
                                          (ps)       residual   (ps)    (ps)    reference   reference   (ps)
                                                     (%)                        0.63 %      0.63 %
                                                                                slow (ps)   fast (ps)
=================================  =====  =========  =========  ======  ======  ==========  ==========  ========
none (N1 = 2, 15.625 uA units)     0.250  16.7       23, -0.04  18.21   20.74   20.62       16.98       1948
injector pairs 7.5 um              0.250  16.7       21, +0.27  19.26   20.52   21.56       16.50       1977
injector pairs 30 um               0.250  16.7       28, +0.08  19.95   22.55   21.84       18.87       not run
loads 4 um long, fixed 109 fF      0.250  16.7       28, +0.12  18.53   20.16   20.22       16.86       not run
N1 = 6, 14.06 uA units             0.222  14.7       22, -0.25  15.42   17.61   17.50       15.02       not run
N1 = 10, 12.5 uA units             0.200  13.2       22, +0.35  16.05   18.10   18.30       13.55       2250
N1 = 14, 11.25 uA units            0.182  11.9       21, -0.04  13.47   15.16   15.34       12.13       2451
N1 = 20, 10 uA units               0.160  10.4       20, -0.23  11.05   12.75   13.03       10.70       2600
=================================  =====  =========  =========  ======  ======  ==========  ==========  ========

Halving the injector pairs changed nothing once the pick's residual is allowed for, and doubling them made the error about 1.5 ps worse. The longer loads raised the swing from 315 to 364 mV and changed nothing. Each step down in Kmax took the error down with equation (16). N1 = 10 read 16.05 ps at the pick's +0.35 % and 18.30 ps a further 0.63 % fast, which leaves no margin over the pick's range. The phase after a code step settles more slowly as Kmax falls, and at N1 = 20 the clocks still drifted 2 ps over the last three readings of the locked run.

Fix
---

N1 is 14 units of 11.25 uA (0.9 of a diode device, 44 units and 0.495 mA a stage), so Kmax = 8 / 44 = 0.18. The internal pairs are 18.9 um, the injector pairs 10.8 um and the complement pairs 20.25 um. The lock-phase model then gives 11.9 ps at mid-code, a lock range of 6.0 % and an INL of 0.45 LSB at zero residual and 0.62 LSB at 1.25 %.

ring_lock on the schematic reads:

===============================  =========  ========  ==========  ==========  ======  ===========
Corner                           Freq code  Residual  Spacing,    Spacing,    Locked  Before, code
                                            (%)       code 0      code 4              4 (ps)
                                                      (ps)        (ps)
===============================  =========  ========  ==========  ==========  ======  ===========
tt_1v20_27c                      42         +0.158    3.27        13.31       1       16.83
ss_1v14_125c                     61         +0.167    4.92        12.99       1       17.15
ff_1v26_m40c                     21         -0.035    2.30        13.47       1       18.21
ss_1v14_125c at -40 C            49         +0.359    4.59        13.94       1       18.09
ff_1v26_m40c at 125 C, 1.14 V    39         -0.029    5.63        13.74       1       18.26
===============================  =========  ========  ==========  ==========  ======  ===========

ring_free on the schematic reads, as the worse of -40 and 125 C, with the last CI run's figures of the earlier ring in parentheses:

=====================  ===============  ===============
Figure                 ss_1v14_125c     ff_1v26_m40c
=====================  ===============  ===============
pick residual (%)      0.359 (0.307)    0.035 (0.086)
largest step (%)       1.207 (1.211)    1.037 (1.028)
reversed steps         0 (0)            0 (0)
span                   1.7345 (1.725)   1.6178 (1.608)
pull at 125 C (%)      0.063 (0.108)    0.160 (0.170)
=====================  ===============  ===============

The pull at ff and 125 C stays above its 0.1 % row. The narrower pairs make the ring about 1.4 to 1.5 % faster on every code at ff, and code 63 at ss and 125 C now reads 511.7 MHz with the reference held still.

The weaker injection has a cost in settling. The ring characterisation at tt_1v20_27c fits a time constant of 2457 ps after a code step, against 2069 ps with N1 = 2, and its phase table, which holds each code for three reference cycles and the lock codes for six, still sees the phase moving at the end of the hold. Over the last three readings the clocks drift by 5.44 ps at code 0 and 6.16 ps at code 4, against 2.24 and 3.70 ps with N1 = 2, and so marks the ring unlocked on its 5 ps criterion. With N1 = 10 the same run reads 4.30 and 5.62 ps. The same characterisation gives a worst spacing over the 64 codes of 15.22 ps, against 19.35 ps with N1 = 2, and an INL of 0.91 LSB, against 0.81 LSB.

In the drawn ring the internal and complement pairs are 18.88 um and 20.24 um, so that every finger lies on the layout grid, and the fixed capacitor is 104 fF (ring_core-layout-node-wiring). The budget's choice of N1 holds equation (16) at the weakest code to 12 ps, which selects N1 = 14. The ring characterisation now holds each code of its phase table for four reference cycles and the lock codes for eight.
