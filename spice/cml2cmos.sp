.subckt cml2cmos inp inn out vdd vss

* input coupling
xcp inp gp cap_cmim w=8u l=8u ; 96 fF, keeps 93% of the swing on the first pair's gates
xcn inn gn cap_cmim w=8u l=8u ; matches xcp so both ring nodes see one load

* first-stage gate bias from a scaled half of the stage
xrbs vdd bs vss rppd w=0.5u l=74u ; 38 kohm, half the current density of xp1p
xpbr bias bias bs bs sg13_lv_pmos w=0.625u l=0.25u ; quarter of xp1p
xrbd bias vss vss rppd w=0.5u l=74u ; as xrbs, bias near 0.28 v at tt
xgbp bias vdd gp vss sg13_lv_nmos w=0.15u l=1u ; pseudo-resistor, high-pass corner far below 500 mhz
xgbn bias vdd gn vss sg13_lv_nmos w=0.15u l=1u ; as xgbp

* first stage
* the switching point is the ring's own differential crossing plus this pair's offset, so no separate replica sets it
xrtail1 vdd tail1 vss rppd w=1u l=9.2u ; 2.4 kohm, about 90 ua at tt
xp1p d1n gp tail1 tail1 sg13_lv_pmos w=2.5u l=0.25u ; twice minimum length for matching, ring load 8.7 ff at tt
xp1n d1p gn tail1 tail1 sg13_lv_pmos w=2.5u l=0.25u ; as xp1p
xrl1p d1p vss vss rppd w=1u l=18.4u ; 4.8 kohm, output level near 0.2 v for the second pair
xrl1n d1n vss vss rppd w=1u l=18.4u ; as xrl1p

* second stage
xrtail2 vdd tail2 vss rppd w=2u l=11.5u ; 1.5 kohm, about 230 ua at tt
xp2p d2n d1p tail2 tail2 sg13_lv_pmos w=6u l=0.13u ; switches fully on the first stage's swing
xp2n d2p d1n tail2 tail2 sg13_lv_pmos w=6u l=0.13u ; as xp2p
xrl2p d2p vss vss rppd w=1u l=11.5u ; 3 kohm, clips near 0.3 v a side
xrl2n d2n vss vss rppd w=1u l=11.5u ; as xrl2p

* back end coupling
xcp2 d2p ap0 cap_cmim w=10u l=10u ; 150 fF, ten times the inverter gate
xcn2 d2n an0 cap_cmim w=10u l=10u ; as xcp2

* back end bias from a shorted replica
* its mismatch to the inverters is divided by the preamp's gain, which is why this bias can stay
xnr rb rb vss vss sg13_lv_nmos w=1.6u l=0.26u ; copy of xn1p
xpr rb rb vdd vdd sg13_lv_pmos w=3.2u l=0.26u ; copy of xp1p2
xnbp rb vdd ap0 vss sg13_lv_nmos w=0.16u l=0.5u ; pseudo-resistor, equal halves so the swing rectifies little
xpbp rb vss ap0 vdd sg13_lv_pmos w=0.16u l=0.5u ; as xnbp
xnbn rb vdd an0 vss sg13_lv_nmos w=0.16u l=0.5u ; as xnbp
xpbn rb vss an0 vdd sg13_lv_pmos w=0.16u l=0.5u ; as xpbp

* input inverters
xn1p ap ap0 vss vss sg13_lv_nmos w=1.6u l=0.26u ; double length for matching
xp1p2 ap ap0 vdd vdd sg13_lv_pmos w=3.2u l=0.26u ; 2x nmos, trip point near mid-rail
xn1n an an0 vss vss sg13_lv_nmos w=1.6u l=0.26u ; as xn1p
xp1n2 an an0 vdd vdd sg13_lv_pmos w=3.2u l=0.26u ; as xp1p2

* weak cross-coupled pair
xnxp ap an vss vss sg13_lv_nmos w=0.4u l=0.26u ; quarter of xn1p, no latch at dc
xpxp ap an vdd vdd sg13_lv_pmos w=0.6u l=0.26u ; about a fifth of xp1p2
xnxn an ap vss vss sg13_lv_nmos w=0.4u l=0.26u ; as xnxp
xpxn an ap vdd vdd sg13_lv_pmos w=0.6u l=0.26u ; as xpxp

* output chain from the inn side, in phase with inp
xn2 mid an vss vss sg13_lv_nmos w=1.3u l=0.13u ; fanout about 4 into the output stage
xp2 mid an vdd vdd sg13_lv_pmos w=1u l=0.13u ; ratio set for duty within 0.2% of 50% at tt and ff
xn2d spare ap vss vss sg13_lv_nmos w=1.3u l=0.13u ; dummy of xn2, equal load on ap and an
xp2d spare ap vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy of xp2
xn3 out mid vss vss sg13_lv_nmos w=4u l=0.13u ; 80 ps edges into about 50 ff at tt
xp3 out mid vdd vdd sg13_lv_pmos w=6.4u l=0.13u ; 1.6x nmos

.ends cml2cmos
