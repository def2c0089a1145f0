.subckt term rxp rxn inp inn vdd vss

* pad protection
* kit 2 kV pair, about 50 fF of the pad's 200 fF
xesdvddp vdd rxp vss diodevdd_2kv
xesdvssp vdd rxp vss diodevss_2kv
xesdvddn vdd rxn vss diodevdd_2kv
xesdvssn vdd rxn vss diodevss_2kv

* pad capacitance
* 9.8 um square, 145 fF, brings the pad to 200 fF with the diodes and resistors
xpadp rxp vss cap_cmim w=9.8u l=9.8u
xpadn rxn vss cap_cmim w=9.8u l=9.8u

* termination
* 0.17 square of 10 um, 50 ohm each side
xtermp rxp vcm vss rppd w=10u l=1.66u
xtermn rxn vcm vss rppd w=10u l=1.66u

* gate feeds
* 50 ohm, keeps the gates off the pad; the pole is above 30 GHz
xfeedp rxp inp vss rppd w=4u l=0.5u
xfeedn rxn inn vss rppd w=4u l=0.5u

* common-mode divider
* 2.4 k over 9.6 k, 0.1 mA, sets vcm at 0.8 vdd to match ctle1's output common mode
xtop vdd vcm vss rppd w=1u l=9.0u
xbottom vcm vss vss rppd w=1u l=36.9u
* 2 pF, holds vcm against the common mode of the data
xdecouple vcm vss cap_cmim w=36u l=36u

.ends term
