Rotator lock-phase budget
=========================

The rotator sets the sampling phase by moving eight units of injection from ring node s to node (s + 1) mod 8, one unit a code, while every stage carries N1 + 30 units. The budget in ``model/budget.py`` predicts the phase of each of the 64 codes from the time-domain lock-phase model of B. Zhou and B. Nikolić, "Design Techniques for a Multi-Phase Injection-Based Eight-Phase 17-GHz Clock Generator for Multi-Phase Wireline Receivers", IEEE TCAS-I, 2025, Section II. It chooses N1, and so Kmax = 8 / (N1 + 30), against the INL that the model predicts and the lock range that the injection gives. Every figure on this page comes from the model, and no circuit was simulated for it, except in the section on phase spacing under mismatch, whose figures come from transistor runs of the clock path with the ring core extracted from its layout and the other blocks schematic, and from the model's estimates.

Lock phase
----------

For code c with s = c div 8 and n = c mod 8, the share of the node that the code leaves is K_from = (8 - n) / (N1 + 30), and the share of the node that it moves towards is K_to = n / (N1 + 30). The lock phase is

.. math::

   \phi_{lock}(c) = s\,t_p + \frac{K_{to}}{K_{from} + K_{to} - K_{from} K_{to}}\,t_p

with t_p = 250 ps, the stage delay at 500 MHz. This is equation (10) of the paper, whose derivation puts the moved-to share in the numerator, so the phase runs from s t_p at n = 0 towards (s + 1) t_p as n approaches 8.

Node s itself crosses late by equation (16), t_1 - t_p = K_from K_to / (K_from + K_to - K_from K_to) t_p, which is 16.7 ps at mid-code for Kmax = 0.25 and 11.9 ps for the chosen Kmax = 0.18. The rotation phase of a node is the lock phase less its own crossing delay. Because each stage is differential, node s + 4 carries the same delay. INL is the peak-to-peak deviation of the rotation phase from c x LSB (LSB = 31.25 ps), with the offset removed and the slope fixed by the 64-code period, so no gain is fitted. The worst of the eight nodes is reported. Without residual all eight give the same figure.

Frequency residual
------------------

The frequency code leaves a free-running frequency offset r. The pick leaves at most half a step (0.63 % with steps of 1.25 %), and the tracker steps the code when its estimate leaves 0.94 %. The budget takes 1.25 %, the residual in the phase-spacing line of the horizontal eye budget (architecture, section Budgets). The paper gives no closed form for it, so its constant-loop-delay postulate for stage mismatch (Section II-D) is applied. The uninjected stages run at t_f = t_p / (1 + r), the half period stays at 4 t_p because each reference edge injects once, and the injected pair makes up the difference D = 4 (t_p - t_f). The pair then locks at

.. math::

   t_d = \frac{K_{to}\,t_f + D}{K_{from} + K_{to} - K_{from} K_{to}}, \qquad t_1 = t_f + K_{from}\,t_d

A fast ring can let node s cross before the injection edge arrives. That is the first case of equation (9), t_1 = t_f / (1 - K_from), which the paper rules out for a ring without residual. Where neither case has a solution inside the injection's half period, the model has no lock. The residual also moves every node that lies between the injection and the observed node by about r t_p per stage, so the observed phase gains a sawtooth as the injection travels round the ring. Both signs of r are evaluated and the worse is taken.

The fast ring sets the figure. At Kmax = 0.2 and 3.2 % the slow ring gives 0.90 LSB, which is the estimate of finding DR7 in the design review of the lane plan, and the fast ring gives 2.07 LSB.

Lock range
----------

The lock range is Adler's estimate for a ring,

.. math::

   r_{lock} = \frac{K}{2Q\sqrt{1 - K^2}}, \qquad Q = \frac{N}{2}\sin\frac{\pi}{N} = \sqrt{2}

for N = 4 single-pole stages, with K = Kmax cos(pi/8), the injection of the weakest code (equal halves on two nodes 45 degrees apart). The budget requires r_lock of at least twice the worst residual, which leaves the residual inside half the lock range. The time-domain model loses lock near the same place (at 3.2 % it fails from N1 = 37, where Adler gives 3.9 %).

Results
-------

The table below is the output of ``python3 model/budget.py`` (model). INL is in LSB peak to peak, against residual in percent.

::

   peak-to-peak INL (LSB) against residual, worse of a fast and a slow ring
   a dash marks no lock in the model, a star a phase that is not monotonic
     n1   kmax  lock %    0.00%    1.00%    1.25%    2.00%    3.20%    5.00%
      2  0.250     8.4    0.62     0.76     0.79     0.96     1.59     3.24
      3  0.242     8.1    0.60     0.74     0.77     0.97     1.61     3.43*
      4  0.235     7.9    0.58     0.72     0.76     0.98     1.68     3.62*
      5  0.229     7.6    0.57     0.70     0.74     0.99     1.74     3.81*
      6  0.222     7.4    0.55     0.69     0.72     1.00     1.81     4.00*
      7  0.216     7.2    0.53     0.67     0.71     1.02     1.87     4.19*
      8  0.211     7.0    0.52     0.66     0.69     1.03     1.94     4.38*
      9  0.205     6.8    0.51     0.64     0.68     1.04     2.01     4.70*
     10  0.200     6.6    0.49     0.63     0.67     1.06     2.07     5.04*
     11  0.195     6.5    0.48     0.62     0.65     1.07     2.14     5.37*
     12  0.190     6.3    0.47     0.60     0.64     1.09     2.21     5.71*
     13  0.186     6.2    0.46     0.59     0.63     1.10     2.28     6.05*
     14  0.182     6.0    0.45     0.58     0.62     1.12     2.35         -
     15  0.178     5.9    0.43     0.57     0.61     1.14     2.42         -
     16  0.174     5.8    0.42     0.56     0.62     1.15     2.48         -
     17  0.170     5.6    0.42     0.55     0.63     1.17     2.57         -
     18  0.167     5.5    0.41     0.55     0.64     1.19     2.70         -
     19  0.163     5.4    0.40     0.54     0.65     1.21     2.82         -
     20  0.160     5.3    0.39     0.53     0.65     1.23     2.95         -
     21  0.157     5.2    0.38     0.52     0.66     1.25     3.07         -
     22  0.154     5.1    0.37     0.52     0.67     1.27     3.19         -
     23  0.151     5.0    0.37     0.52     0.68     1.29     3.32         -
     24  0.148     4.9    0.36     0.52     0.69     1.33     3.44         -
     25  0.145     4.8    0.35     0.52     0.70     1.38     3.57         -
     26  0.143     4.7    0.35     0.52     0.71     1.42     3.69*        -
     27  0.140     4.6    0.34     0.52     0.73     1.46     3.86*        -
     28  0.138     4.5    0.33     0.52     0.74     1.51     4.08*        -
     29  0.136     4.5    0.33     0.53     0.75     1.55     4.29*        -
     30  0.133     4.4    0.32     0.53     0.76     1.60     4.51*        -
     31  0.131     4.3    0.32     0.54     0.77     1.64     4.72*        -
     32  0.129     4.2    0.31     0.55     0.78     1.69     4.94*        -
     33  0.127     4.2    0.31     0.56     0.79     1.73     5.15*        -
     34  0.125     4.1    0.30     0.57     0.81     1.77     5.45*        -
     35  0.123     4.0    0.30     0.58     0.82     1.82     5.85*        -
     36  0.121     4.0    0.29     0.59     0.83     1.86     6.25*        -
     37  0.119     3.9    0.29     0.60     0.84     1.91         -        -
     38  0.118     3.9    0.28     0.61     0.86     1.95         -        -
     39  0.116     3.8    0.28     0.61     0.87     2.00         -        -
     40  0.114     3.8    0.28     0.62     0.88     2.04         -        -


The choice rule takes the largest injection (smallest N1) whose INL is at most 1 LSB at zero residual and at most 2 LSB at the worst residual (1.25 % by default, ``--residual`` sets it), with a monotonic phase at both, a lock range of at least twice that residual, and node s at most 12 ps late at mid-code by equation (16). The last bound keeps 6 ps of the 18 ps spacing line for the residual, the mismatch and the ring's departure from single-pole stages: on the schematic ring with N1 = 2 the clocks read 1.10 to 1.14 times equation (16) at rotator code 4, and 18.21 ps at ff_1v26_m40c (bench ring_lock, the phase-spacing note of the ring core).

=================================  ============
Figure                             Value
=================================  ============
N1                                 14
Kmax                               0.18
lock range (Adler)                 6.0 %
INL at zero residual               0.45 LSB
INL at 1.25 % residual             0.62 LSB
node s late at mid-code, eq. (16)  11.9 ps
=================================  ============

At 1.25 % every N1 in the sweep meets both INL limits, with 0.61 to 0.88 LSB, so the choice follows from the spacing bound, which N1 = 13 misses with 12.2 ps. Without it the rule would take N1 = 2 for the widest lock range and noise filtering. The 1 LSB limit at zero residual binds nowhere, because INL there grows with Kmax only to 0.62 LSB. At 3.2 %, the residual that four bands left, the residual term bounded N1 from above (1.94 LSB at N1 = 8, 2.01 LSB at N1 = 9). At 5 % residual N1 = 2 still locks, with 3.24 LSB.

The model leaves out stage mismatch, layout and rise times. The specification's rotator INL row is measured on the extracted ring. At 1.25 % residual the model predicts 0.62 LSB, below the row's 1.5 LSB stretch.

Phase spacing under mismatch
----------------------------

The phase-spacing line of the horizontal eye budget (architecture, section Budgets) allows 18 ps either way for equation (16), the frequency residual and mismatch together. Mismatch is measured by bench ``ring_mismatch`` on the clock path as the clock path netlist instantiates it: bias, replica, ring_core extracted from its layout (``make extract``), ring_dac and the eight cml2cmos buffers, each clock loaded by 50 fF (the lane's 30 fF of clock wire and an estimate of the slicer and retime gates). A sample is one draw of the kit's mismatch models at tt_1v20_27c under signoff's fixed seed (seed n for sample n), and every deck of a sample sees the same draw.

The kit draws a threshold, a mobility, a width and a length offset for every MOS instance, the first two with sigmas of 3.9 mV and 0.5 % (NMOS) or 2.2 mV and 0.33 % (PMOS) over the square root of the instance's area in square microns, and an area offset for every cmim and rppd instance. The extracted ring core is Magic's netlist with the parallel fingers of each device joined into one instance with ``m`` fingers, so each joined device takes one draw whose sigma follows its whole area m w l, as the schematic's device with ``ng`` fingers does. Its wiring capacitors carry no mismatch.

In each sample the frequency code is picked as the ring benches pick it (``surotor.ringchar.bracketed_pick``, four counts with every injector off). The phase table of the clock-path characterisation (``surotor.ringchar.phase_table``) then steps the rotator through all 64 codes in one transient of 472 ns and gives each clock's phase at every code, and its lock check at codes 0 and 4 judges period, drift and spacing as ring_lock does. In the 30-sample run a sample cost 264 CPU s, of which the table run took about 250 (about 4 s a code) and the four counts about 45. The bench prints every phase, the worst spacing error over the 64 codes, and each clock's deviation from its even eighth (rms and worst over the codes). A clock's deviation is its phase less its place in an even set of eight clocks that shares their mean, so the common phase, which the CDR takes up, drops out.

Row ``ring_mismatch_spacing`` holds the worst spacing over the 64 codes to 18 ps in every one of two samples in CI, the fewest that the sign-off takes for a row with samples, about 320 CPU s each on the machine of the clean-clone CI runs. The worst of n samples lies below the q quantile of the parts with probability q^n, so two samples pass a design of which one part in ten misses the line with probability 0.81, and one of which half miss with probability 0.25: they catch a design whose typical part misses the line, as the drawn ring's does, and little more. Thirty samples lie below the 0.9 quantile with probability 0.042, so the worst of the 30-sample run is a fair estimate of the 0.9 quantile and lies above it with probability 0.96. ``make ring_mismatch`` runs 30 samples with the same bench and writes the summary into ``doc/ring_mismatch.txt``::

   signoff sim signoff/lane.toml ring_mismatch --corner tt_1v20_27c --samples 30 -j 2 --out build/ring_mismatch/samples
   python3 scripts/ring_mismatch.py build/ring_mismatch/samples --write doc/ring_mismatch.txt

The mean deviation over the samples is the design's own pattern (equation (16) and the pick's residual), which the model's phase table already holds. The mismatch sigma is taken about that mean for each clock at each code, and the 512 variances are averaged. It is split into a static part, the mean over the 64 codes of each clock's deviation, which the ring stages and buffers set, and the part that changes with the code, which the injector units set. The buffer delay is a clock's phase less that of the ring node that drives it, at codes 0 and 4.

.. list-table:: Clock path at tt_1v20_27c under mismatch, bench ring_mismatch, 30 samples each
   :header-rows: 1

   * - Figure
     - Drawn ring, N1 = 14, 64 codes
     - Earlier ring, N1 = 2, schematic, codes 0 and 4
   * - worst spacing error of ck0..ck7 (ps)
     - over 64 codes: mean 30.16, sigma 4.96, worst 39.68
     - at codes 0 and 4: mean 26.75, worst 39.05
   * - worst spacing error at codes 0 and 4 (ps)
     - 35.66
     - 39.05
   * - samples over 18 ps
     - 30 of 30 over the 64 codes, 23 of 30 at codes 0 and 4
     - 27 of 30 at codes 0 and 4
   * - samples with period or phase unsteady at codes 0 and 4
     - 0
     - 0
   * - sigma of a clock's deviation (ps)
     - 5.80
     - 5.20
   * - its part common to every code, and the rest (ps)
     - 5.78, 0.58
     - not measured
   * - sigma of a ring node's deviation at codes 0 and 4 (ps)
     - 3.07
     - 3.12
   * - sigma of a buffer's delay at codes 0 and 4 (ps)
     - 7.00
     - 6.58
   * - 3 sigma of a clock's deviation (ps)
     - 17.41
     - 15.61
   * - widest deviation of a clock from the samples' mean (ps)
     - 24.06
     - not printed
   * - design pattern, worst mean deviation of a clock (ps)
     - 11.68
     - not printed
   * - picked frequency codes
     - 45 to 46
     - not printed
   * - CPU a sample (s)
     - mean 264, highest 297
     - about 110

The table's figures come from one run of the drawn ring (commit ed750fd with the 64-code bench, ring core extracted, the 30 samples of ``doc/ring_mismatch.txt``) and, for the earlier ring with N1 = 2, from the schematic run of 30 samples at codes 0 and 4 only. Without mismatch the drawn ring's worst spacing over the 64 codes is 16.06 ps at tt (model bench, last clean-clone CI run), so mismatch has 1.94 ps of the 18 ps line left. Every one of the 30 samples misses the line, by 3.6 to 21.7 ps, and the 23 that fail the lock check at codes 0 and 4 fail on spacing alone, with the period and every phase steady, so the spacing line of the budget is not met under mismatch. With none of 30 samples inside the line, the share of parts that meet it is below 9.5 % at 95 % confidence. The buffers' delay deviates by 6.3 ps sigma about their common delay and the ring nodes by 3.0 ps, and the two are partly opposed (correlation -0.44 at codes 0 and 4). Runs of seed 4's header with the kit's mismatch kept in some blocks alone (every other MOS, cmim and rppd instance given ``mm_ok=0``, note ring_mismatch-spacing-drawn-ring) put most of it in the buffers. The clocks' deviation common to every code was 4.69 ps rms over the eight clocks with mismatch in the eight cml2cmos alone, 1.53 ps with it in their input pairs (xp1p, xp1n) alone, and 0.99 ps with it in ring_core, ring_dac, bias and replica, against 0.83 ps without mismatch and 5.46 ps on average over the 30 samples. A change of the kept set changes the kit's draws too, so each of these runs is a sample of its own and not a part of sample 4. Two samples in CI cost about 530 CPU s, over the plan's share of about 300 s on this machine.

The model takes the 3 sigma deviation of a clock, ``clock_3sigma_ps`` of ``doc/ring_mismatch.txt``, as ``ring_spacing_mismatch_ps`` (``surotor/laneparams.py`` reads it from that file), a static error of each data clock in the worse direction, in the horizontal eye and in the jitter-tolerance estimate (lane model manual, section Estimates). A clock's deviation is the right measure because the model's phase table already holds the design's pattern, so the spacing error, which holds that pattern too, would count it twice. The model's estimates on the tt parameter file that ``make model_params`` keeps in ``tests/cases/model_tt.params``, with the term changed alone, are:

.. list-table:: Model estimates at 1e-12, tt, ``python3 -m surotor.lanemodel`` on tests/cases/model_tt.params with ring_spacing_mismatch_ps changed
   :header-rows: 1

   * - ring_spacing_mismatch_ps
     - Horizontal eye (UI)
     - Jitter tolerance at 1 MHz (UIpp)
     - Jitter tolerance at 10 MHz (UIpp)
   * - 0
     - 0.415
     - 0.9
     - 0.35
   * - 15.6, the earlier ring's figure
     - 0.353
     - 0.9
     - 0.25
   * - 17.41, the drawn ring's figure
     - 0.347
     - 0.9
     - 0.25

The jitter-tolerance estimate left the term out before, and so read the first row's 0.35 UIpp at 10 MHz (0.35 at tt in the last clean-clone CI run, with 15.6 ps stated). The 10 MHz row is a stretch at 0.3 UIpp, which the term now misses.

The term costs about twice its value in eye width. The slicer and retime gates on each clock are a capacitor here, so their own mismatch is left out.
