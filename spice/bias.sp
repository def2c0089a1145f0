.subckt bias iref ictle1 ictle2 irep idac vdd vss

* reference, cascoded so the sink sees the diode's vds at every corner
* 3 uA/um at l = 2 um, vgs near 0.4 V
xref nref nref vss vss sg13_lv_nmos w=16u l=2u
* short cascode, puts iref near 0.75 V
xrefcas iref iref nref vss sg13_lv_nmos w=16u l=0.5u
* 1:1 with the reference
xsink ncas nref vss vss sg13_lv_nmos w=16u l=2u
xsinkcas pgate iref ncas vss sg13_lv_nmos w=16u l=0.5u

* pmos mirror
* 60 um at l = 1 um, vsg near 0.7 V at ss, where the sink cascode runs in triode at a cost of 1 %
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=60u l=1u
* 1:1 outputs, 50 uA each
xoutctle1 ictle1 pgate vdd vdd sg13_lv_pmos w=60u l=1u
xoutctle2 ictle2 pgate vdd vdd sg13_lv_pmos w=60u l=1u
xoutrep irep pgate vdd vdd sg13_lv_pmos w=60u l=1u
xoutdac idac pgate vdd vdd sg13_lv_pmos w=60u l=1u

.ends bias
