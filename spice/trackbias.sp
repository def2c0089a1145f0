.subckt trackbias idac itrackdac itrackrep vdd vss

* copy of the main ring's dac reference, gate only on idac, so the main ring's currents stay as they are
xcopy copy idac vss vss sg13_lv_nmos w=2u l=2u m=4 ; the dac's xdiode, 50 ua at its own vds

* pmos mirror
* the amplifier holds the copy's drain at idac, so both the copy and the outputs sit where the main
* ring's dac diode and bias's outputs sit. a diode-connected pmos cannot do it: at ss and -40 c its
* gate is 0.16 v below idac, and the copy then carried 5 % less than the main ring's dac
xsource copy pgate vdd vdd sg13_lv_pmos w=60u l=1u ; bias's xpdiode, not diode-connected
xoutdac itrackdac pgate vdd vdd sg13_lv_pmos w=60u l=1u ; 50 ua into the tracking ring's dac
xoutrep itrackrep pgate vdd vdd sg13_lv_pmos w=60u l=1u ; 50 ua into the tracking ring's replica

* amplifier, copy on the input that raises pgate
xtail tail idac vss vss sg13_lv_nmos w=2u l=2u ; a dac unit, 12.5 ua, on whenever the main dac is
xinput load copy tail vss sg13_lv_nmos w=4u l=1u ; input common mode near 0.5 v leaves the tail saturated
xreference pgate idac tail vss sg13_lv_nmos w=4u l=1u ; as xinput
xload load load vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
xloadout pgate load vdd vdd sg13_lv_pmos w=2u l=1u ; as xload
* miller capacitor from the copy to pgate, which keeps the loop's second pole far above its unity gain
xcompensate copy pgate cap_cmim w=18u l=18u ; about 0.5 pf

.ends trackbias
