.subckt calsteer cal outp outn srcp srcn tailp tailn vdd vss

* calb
* minimum inverter, drives only switch gates
xinvp calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvn calb cal vss vss sg13_lv_nmos w=1u l=0.13u

* tail switches, closed while cal is low
* 40 um, 30 mV at 1 mA with calb at vdd
xswitchp srcp calb tailp vss sg13_lv_nmos w=40u l=0.13u ng=8
xswitchn srcn calb tailn vss sg13_lv_nmos w=40u l=0.13u ng=8

* Pull the input pair's sources to vdd during cal, so the pair is cut off and
* its channel passes no data.
* 2 um, carries only leakage
xpullp srcp calb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpulln srcn calb vdd vdd sg13_lv_pmos w=2u l=0.13u

* dummy pair
* matched to the input pair, so the tails see the same vds in both modes
xdummyp outn dgate tailp vss sg13_lv_nmos w=60u l=0.13u ng=12
xdummyn outp dgate tailn vss sg13_lv_nmos w=60u l=0.13u ng=12

* Drive the dummy gates from a copy of the termination's vcm divider rather
* than from vdd. At vdd the tails would gain 0.25 V of vds and 10 % of current,
* which moves ctle1's output common mode by 35 mV.
* 8 um, 30 mV drop, about the tail switch's
xenable dtop calb vdd vdd sg13_lv_pmos w=8u l=0.13u
* 1.8 k over 7.2 k, ratio 0.8, 0.13 mA only while cal is high
xdivtop dtop dgate vss rppd w=1u l=6.7u
xdivbottom dgate vss vss rppd w=1u l=27.6u

.ends calsteer
