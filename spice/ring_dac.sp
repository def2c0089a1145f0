.subckt ring_dac t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ bias vdd vss

* reference
* 2 um by 2 um devices, saturated above 0.3 V at 12.5 uA
xdiode bias bias vss vss sg13_lv_nmos w=2u l=2u m=4

* unit sources
* 0.9 of a diode device, 11.25 uA, 44 units a stage make 0.5 mA
* switches at 1 um a unit drop under 20 mV and leave the sources saturated at ss

* stage 0 always on
* n1 = 14 units (kmax = 8 / 44 = 0.18) keeps the node between the two injected ones within the 18 ps spacing line at rotator code 4
* enabled through a switch held high like the switched cells
xon0 on0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=14
xenable0 t0i vdd on0 vss sg13_lv_nmos w=14u l=0.13u

* stage 0 + injector, node 0, inj0..inj3
xsource0p0 cell0p0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj0p0 t0pa inj0 cell0p0 vss sg13_lv_nmos w=1u l=0.13u
xcomp0p0 t0pc injb0 cell0p0 vss sg13_lv_nmos w=1u l=0.13u
xsource0p1 cell0p1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj0p1 t0pa inj1 cell0p1 vss sg13_lv_nmos w=2u l=0.13u
xcomp0p1 t0pc injb1 cell0p1 vss sg13_lv_nmos w=2u l=0.13u
xsource0p2 cell0p2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj0p2 t0pa inj2 cell0p2 vss sg13_lv_nmos w=4u l=0.13u
xcomp0p2 t0pc injb2 cell0p2 vss sg13_lv_nmos w=4u l=0.13u
xsource0p3 cell0p3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj0p3 t0pa inj3 cell0p3 vss sg13_lv_nmos w=8u l=0.13u
xcomp0p3 t0pc injb3 cell0p3 vss sg13_lv_nmos w=8u l=0.13u

* stage 0 - injector, node 4, inj16..inj19
xsource0n0 cell0n0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj0n0 t0na inj16 cell0n0 vss sg13_lv_nmos w=1u l=0.13u
xcomp0n0 t0nc injb16 cell0n0 vss sg13_lv_nmos w=1u l=0.13u
xsource0n1 cell0n1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj0n1 t0na inj17 cell0n1 vss sg13_lv_nmos w=2u l=0.13u
xcomp0n1 t0nc injb17 cell0n1 vss sg13_lv_nmos w=2u l=0.13u
xsource0n2 cell0n2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj0n2 t0na inj18 cell0n2 vss sg13_lv_nmos w=4u l=0.13u
xcomp0n2 t0nc injb18 cell0n2 vss sg13_lv_nmos w=4u l=0.13u
xsource0n3 cell0n3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj0n3 t0na inj19 cell0n3 vss sg13_lv_nmos w=8u l=0.13u
xcomp0n3 t0nc injb19 cell0n3 vss sg13_lv_nmos w=8u l=0.13u

* stage 1 always on
* n1 = 14 units, enabled through a switch held high like the switched cells
xon1 on1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=14
xenable1 t1i vdd on1 vss sg13_lv_nmos w=14u l=0.13u

* stage 1 + injector, node 1, inj4..inj7
xsource1p0 cell1p0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj1p0 t1pa inj4 cell1p0 vss sg13_lv_nmos w=1u l=0.13u
xcomp1p0 t1pc injb4 cell1p0 vss sg13_lv_nmos w=1u l=0.13u
xsource1p1 cell1p1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj1p1 t1pa inj5 cell1p1 vss sg13_lv_nmos w=2u l=0.13u
xcomp1p1 t1pc injb5 cell1p1 vss sg13_lv_nmos w=2u l=0.13u
xsource1p2 cell1p2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj1p2 t1pa inj6 cell1p2 vss sg13_lv_nmos w=4u l=0.13u
xcomp1p2 t1pc injb6 cell1p2 vss sg13_lv_nmos w=4u l=0.13u
xsource1p3 cell1p3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj1p3 t1pa inj7 cell1p3 vss sg13_lv_nmos w=8u l=0.13u
xcomp1p3 t1pc injb7 cell1p3 vss sg13_lv_nmos w=8u l=0.13u

* stage 1 - injector, node 5, inj20..inj23
xsource1n0 cell1n0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj1n0 t1na inj20 cell1n0 vss sg13_lv_nmos w=1u l=0.13u
xcomp1n0 t1nc injb20 cell1n0 vss sg13_lv_nmos w=1u l=0.13u
xsource1n1 cell1n1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj1n1 t1na inj21 cell1n1 vss sg13_lv_nmos w=2u l=0.13u
xcomp1n1 t1nc injb21 cell1n1 vss sg13_lv_nmos w=2u l=0.13u
xsource1n2 cell1n2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj1n2 t1na inj22 cell1n2 vss sg13_lv_nmos w=4u l=0.13u
xcomp1n2 t1nc injb22 cell1n2 vss sg13_lv_nmos w=4u l=0.13u
xsource1n3 cell1n3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj1n3 t1na inj23 cell1n3 vss sg13_lv_nmos w=8u l=0.13u
xcomp1n3 t1nc injb23 cell1n3 vss sg13_lv_nmos w=8u l=0.13u

* stage 2 always on
* n1 = 14 units, enabled through a switch held high like the switched cells
xon2 on2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=14
xenable2 t2i vdd on2 vss sg13_lv_nmos w=14u l=0.13u

* stage 2 + injector, node 2, inj8..inj11
xsource2p0 cell2p0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj2p0 t2pa inj8 cell2p0 vss sg13_lv_nmos w=1u l=0.13u
xcomp2p0 t2pc injb8 cell2p0 vss sg13_lv_nmos w=1u l=0.13u
xsource2p1 cell2p1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj2p1 t2pa inj9 cell2p1 vss sg13_lv_nmos w=2u l=0.13u
xcomp2p1 t2pc injb9 cell2p1 vss sg13_lv_nmos w=2u l=0.13u
xsource2p2 cell2p2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj2p2 t2pa inj10 cell2p2 vss sg13_lv_nmos w=4u l=0.13u
xcomp2p2 t2pc injb10 cell2p2 vss sg13_lv_nmos w=4u l=0.13u
xsource2p3 cell2p3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj2p3 t2pa inj11 cell2p3 vss sg13_lv_nmos w=8u l=0.13u
xcomp2p3 t2pc injb11 cell2p3 vss sg13_lv_nmos w=8u l=0.13u

* stage 2 - injector, node 6, inj24..inj27
xsource2n0 cell2n0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj2n0 t2na inj24 cell2n0 vss sg13_lv_nmos w=1u l=0.13u
xcomp2n0 t2nc injb24 cell2n0 vss sg13_lv_nmos w=1u l=0.13u
xsource2n1 cell2n1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj2n1 t2na inj25 cell2n1 vss sg13_lv_nmos w=2u l=0.13u
xcomp2n1 t2nc injb25 cell2n1 vss sg13_lv_nmos w=2u l=0.13u
xsource2n2 cell2n2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj2n2 t2na inj26 cell2n2 vss sg13_lv_nmos w=4u l=0.13u
xcomp2n2 t2nc injb26 cell2n2 vss sg13_lv_nmos w=4u l=0.13u
xsource2n3 cell2n3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj2n3 t2na inj27 cell2n3 vss sg13_lv_nmos w=8u l=0.13u
xcomp2n3 t2nc injb27 cell2n3 vss sg13_lv_nmos w=8u l=0.13u

* stage 3 always on
* n1 = 14 units, enabled through a switch held high like the switched cells
xon3 on3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=14
xenable3 t3i vdd on3 vss sg13_lv_nmos w=14u l=0.13u

* stage 3 + injector, node 3, inj12..inj15
xsource3p0 cell3p0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj3p0 t3pa inj12 cell3p0 vss sg13_lv_nmos w=1u l=0.13u
xcomp3p0 t3pc injb12 cell3p0 vss sg13_lv_nmos w=1u l=0.13u
xsource3p1 cell3p1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj3p1 t3pa inj13 cell3p1 vss sg13_lv_nmos w=2u l=0.13u
xcomp3p1 t3pc injb13 cell3p1 vss sg13_lv_nmos w=2u l=0.13u
xsource3p2 cell3p2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj3p2 t3pa inj14 cell3p2 vss sg13_lv_nmos w=4u l=0.13u
xcomp3p2 t3pc injb14 cell3p2 vss sg13_lv_nmos w=4u l=0.13u
xsource3p3 cell3p3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj3p3 t3pa inj15 cell3p3 vss sg13_lv_nmos w=8u l=0.13u
xcomp3p3 t3pc injb15 cell3p3 vss sg13_lv_nmos w=8u l=0.13u

* stage 3 - injector, node 7, inj28..inj31
xsource3n0 cell3n0 bias vss vss sg13_lv_nmos w=1.8u l=2u m=1
xinj3n0 t3na inj28 cell3n0 vss sg13_lv_nmos w=1u l=0.13u
xcomp3n0 t3nc injb28 cell3n0 vss sg13_lv_nmos w=1u l=0.13u
xsource3n1 cell3n1 bias vss vss sg13_lv_nmos w=1.8u l=2u m=2
xinj3n1 t3na inj29 cell3n1 vss sg13_lv_nmos w=2u l=0.13u
xcomp3n1 t3nc injb29 cell3n1 vss sg13_lv_nmos w=2u l=0.13u
xsource3n2 cell3n2 bias vss vss sg13_lv_nmos w=1.8u l=2u m=4
xinj3n2 t3na inj30 cell3n2 vss sg13_lv_nmos w=4u l=0.13u
xcomp3n2 t3nc injb30 cell3n2 vss sg13_lv_nmos w=4u l=0.13u
xsource3n3 cell3n3 bias vss vss sg13_lv_nmos w=1.8u l=2u m=8
xinj3n3 t3na inj31 cell3n3 vss sg13_lv_nmos w=8u l=0.13u
xcomp3n3 t3nc injb31 cell3n3 vss sg13_lv_nmos w=8u l=0.13u

* bit inverters
* minimum size, static inputs
xinvp0 injb0 inj0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn0 injb0 inj0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp1 injb1 inj1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn1 injb1 inj1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp2 injb2 inj2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn2 injb2 inj2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp3 injb3 inj3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn3 injb3 inj3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp4 injb4 inj4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn4 injb4 inj4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp5 injb5 inj5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn5 injb5 inj5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp6 injb6 inj6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn6 injb6 inj6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp7 injb7 inj7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn7 injb7 inj7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp8 injb8 inj8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn8 injb8 inj8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp9 injb9 inj9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn9 injb9 inj9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp10 injb10 inj10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn10 injb10 inj10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp11 injb11 inj11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn11 injb11 inj11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp12 injb12 inj12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn12 injb12 inj12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp13 injb13 inj13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn13 injb13 inj13 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp14 injb14 inj14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn14 injb14 inj14 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp15 injb15 inj15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn15 injb15 inj15 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp16 injb16 inj16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn16 injb16 inj16 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp17 injb17 inj17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn17 injb17 inj17 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp18 injb18 inj18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn18 injb18 inj18 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp19 injb19 inj19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn19 injb19 inj19 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp20 injb20 inj20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn20 injb20 inj20 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp21 injb21 inj21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn21 injb21 inj21 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp22 injb22 inj22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn22 injb22 inj22 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp23 injb23 inj23 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn23 injb23 inj23 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp24 injb24 inj24 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn24 injb24 inj24 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp25 injb25 inj25 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn25 injb25 inj25 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp26 injb26 inj26 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn26 injb26 inj26 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp27 injb27 inj27 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn27 injb27 inj27 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp28 injb28 inj28 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn28 injb28 inj28 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp29 injb29 inj29 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn29 injb29 inj29 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp30 injb30 inj30 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn30 injb30 inj30 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp31 injb31 inj31 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn31 injb31 inj31 vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends ring_dac
