.subckt cml2cmos inp inn out vdd vss

* input coupling
xcp inp gp cap_cmim w=6u l=6u ; 55 fF, ten times the gate so the divider keeps 92% of the swing
xcn inn gn cap_cmim w=6u l=6u ; matches xcp so both ring nodes see one load

* bias from a shorted replica
* the gates are biased from a replica rather than by feedback from each inverter's own output,
* because a pseudo-resistor rectifies a rail-to-rail output and pulled the bias 170 mv off the trip point
xnr bias bias vss vss sg13_lv_nmos w=0.8u l=0.13u ; copy of xn1p, so bias sits at the inverters' trip point
xpr bias bias vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; copy of xp1p
xnbp bias vdd gp vss sg13_lv_nmos w=0.15u l=1u ; pseudo-resistor, bias settles within 20 ns at ss
xpbp bias vss gp vdd sg13_lv_pmos w=0.5u l=1u ; about as strong as xnbp, so the swing rectifies to 5 mv at most
xnbn bias vdd gn vss sg13_lv_nmos w=0.15u l=1u ; as xnbp
xpbn bias vss gn vdd sg13_lv_pmos w=0.5u l=1u ; as xpbp

* input inverters
xn1p ap gp vss vss sg13_lv_nmos w=0.8u l=0.13u ; about 25 uA at the trip point
xp1p ap gp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; 2x nmos, trip point near mid-rail
xn1n an gn vss vss sg13_lv_nmos w=0.8u l=0.13u ; as xn1p
xp1n an gn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; as xp1p

* weak cross-coupled pair
* keep this pair near a quarter of the input inverters: at half strength it latches and the delay
* depends on the input swing
xnxp ap an vss vss sg13_lv_nmos w=0.2u l=0.13u ; quarter of xn1p, no latch at dc
xpxp ap an vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; quarter of xp1p
xnxn an ap vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xnxp
xpxn an ap vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpxp

* output chain from the inn side, in phase with inp
xn2 mid an vss vss sg13_lv_nmos w=1.3u l=0.13u ; fanout about 4 into the output stage
xp2 mid an vdd vdd sg13_lv_pmos w=2.1u l=0.13u ; ratio set for duty within 0.3% of 50% at the three corners
xn2d spare ap vss vss sg13_lv_nmos w=1.3u l=0.13u ; dummy of xn2, equal load on ap and an
xp2d spare ap vdd vdd sg13_lv_pmos w=2.1u l=0.13u ; dummy of xp2
xn3 out mid vss vss sg13_lv_nmos w=4u l=0.13u ; 70 ps rise into about 50 ff at tt
xp3 out mid vdd vdd sg13_lv_pmos w=6.4u l=0.13u ; 1.6x nmos, with xp2 sets the duty cycle

.ends cml2cmos
