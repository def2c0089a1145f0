Tracking ring's injector drive
==============================

The tracking ring's injectors are off, but the gates of its injector pairs are driven like the main ring's, so that the static pull of the off pairs, which depends on the replica's waveform (see the note "Pull row fails at 125 C from the injectors' loading"), is the same in both rings and drops out of the tracker's estimate. Two ways were measured: the tracking ring on the main replica's outputs (shared), and a second replica of its own on the same reference input, loaded by a bufferload in place of the reference buffer (own). The shared case was a scratch copy of trackring without replica and bufferload, whose injector lines joined the main replica's outputs with 10 fF of wire each.

Scratch runs of the clock path with the main ring locked for 20 reference cycles on the code that tracking_ring picks (extracted ring core, schematic elsewhere) read the main replica's differential output over its last four cycles, its 20 to 80 % rise time, and ck0's phase after the reference edge:

.. list-table::
   :header-rows: 1

   * - Corner, frequency code
     - Tracking ring
     - Swing (V)
     - Rise (ps)
     - ck0 at rotator code 0 (ps)
     - Spacing at codes 0 and 4 (ps)
     - Locked
   * - tt_1v20_27c, 45
     - none
     - 0.948
     - 262
     - 876.3
     - 3.09, 13.95
     - yes
   * - tt_1v20_27c, 45
     - own replica
     - 0.946
     - 261
     - 880.4
     - 3.09, 13.74
     - yes
   * - tt_1v20_27c, 45
     - shared
     - 0.837
     - 397
     - 961.5
     - 2.72, 13.63
     - yes
   * - ss_1v14_125c, 63
     - none
     - 1.000
     - 292
     - 1052.1
     - 4.36, 14.46
     - yes
   * - ss_1v14_125c, 63
     - own replica
     - 1.001
     - 293
     - 1056.5
     - 4.33, 14.43
     - yes
   * - ss_1v14_125c, 63
     - shared
     - 0.857
     - 419
     - 1142.6
     - 4.25, 14.81
     - yes

The phase table of the main ring at tt, code 45, read an INL of 0.936 LSB, a DNL of 0.357 LSB and 16.06 ps of spacing error alone, 0.941 LSB, 0.379 LSB and 15.98 ps beside the tracking ring on its own replica, and 0.695 LSB, 0.190 LSB and 14.41 ps on the shared replica.

Sharing loads each replica output with eight more injector gates and their wire, which takes 12 to 14 % off the replica's swing, slows its edge by 43 to 52 % and moves ck0 85 to 91 ps later at rotator code 0. The main ring then injects more gently, and its INL at tt falls by a quarter. The characterisation that the model and the lane bench take their tables from runs the clock path alone, so a shared replica would also have to go into every clock path deck, and the replica's outputs would become ports of clockpath.

A replica of its own costs the tracking ring 1.0 mA (0.6 pJ/bit) and puts a second 490 fF high-pass input on each reference line. The main replica's swing and edge move by 0.2 % and 1 ps at most, ck0 moves 4.1 to 4.4 ps later, from the second input's load on the reference source, the main ring's INL and DNL move by 0.03 LSB at most, and its spacing and lock are as without the tracking ring. trackring therefore has a replica of its own, and clockpath is unchanged.
