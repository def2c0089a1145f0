.subckt frontend rxp rxn outp outn cal ictle1 ictle2 vdd vss

* pad to termination wiring
cwirepadp rxp vss 20f
cwirepadn rxn vss 20f

xterm rxp rxn inp inn vdd vss term

* ctle1 with its calibration steering
xctle1 inp inn midp midn ictle1 source1p source1n tail1p tail1n vdd vss ctle
xcal cal midp midn source1p source1n tail1p tail1n vdd vss calsteer
cwiremidp midp vss 15f
cwiremidn midn vss 15f

* ctle2, sources straight on its tails
xctle2 midp midn outp outn ictle2 source2p source2n source2p source2n vdd vss ctle

* run to the eight slicers
cwireoutp outp vss 30f
cwireoutn outn vss 30f

.ends frontend
