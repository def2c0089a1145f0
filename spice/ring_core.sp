.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n injp injn
+ t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ band0 band1 vdd vss

* band inverters
* minimum size, static gates of the band switches
xband0p band0b band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xband0n band0b band0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xband1p band1b band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xband1n band1b band1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 0, driven by o3 crossed

* loads
* about 920 ohm, 0.47 V for the whole 0.51 mA, of which 0.34 V is reached at 500 MHz
xload0p vdd o0p vss rppd w=1u l=3.3u
xload0n vdd o0n vss rppd w=1u l=3.3u

* pairs at 1.2 um for each 10 uA of tail current
* l = 0.3 um has a lower threshold than the minimum length and lifts the tails at ss
* internal, n1 = 2 units
xi0p o0n o3n t0i vss sg13_lv_nmos w=3.75u l=0.3u
xi0n o0p o3p t0i vss sg13_lv_nmos w=3.75u l=0.3u
* + injector, 8 units at most
xpa0p o0n injp t0pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpa0n o0p injn t0pa vss sg13_lv_nmos w=15u l=0.3u ng=4
* + complement, 15 units at code 0
xpc0p o0n o3n t0pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xpc0n o0p o3p t0pc vss sg13_lv_nmos w=28u l=0.3u ng=4
* - injector, 8 units at most
xna0p o0n injn t0na vss sg13_lv_nmos w=15u l=0.3u ng=4
xna0n o0p injp t0na vss sg13_lv_nmos w=15u l=0.3u ng=4
* - complement, 15 units at code 0
xnc0p o0n o3n t0nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xnc0n o0p o3p t0nc vss sg13_lv_nmos w=28u l=0.3u ng=4

* fixed load
* 162 fF, with the pairs and buffers it puts band 3 at 500 MHz at ss
xfix0p o0p vss cap_cmim w=10.35u l=10.35u
xfix0n o0n vss cap_cmim w=10.35u l=10.35u

* band capacitors
* each is switched in while its band bit is low: band1 170 fF, band0 81 fF
* the steps put ss on band 3, tt on band 2 and ff on band 1
* switches of about 1 um for each 12 fF keep their rc under 10 ps
xcap1o0p o0p sw1o0p cap_cmim w=10.6u l=10.6u
xsw1o0p sw1o0p band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o0p o0p sw0o0p cap_cmim w=7.3u l=7.3u
xsw0o0p sw0o0p band0b vss vss sg13_lv_nmos w=6.5u l=0.13u
xcap1o0n o0n sw1o0n cap_cmim w=10.6u l=10.6u
xsw1o0n sw1o0n band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o0n o0n sw0o0n cap_cmim w=7.3u l=7.3u
xsw0o0n sw0o0n band0b vss vss sg13_lv_nmos w=6.5u l=0.13u

* stage 1, sized as stage 0
xload1p vdd o1p vss rppd w=1u l=3.3u
xload1n vdd o1n vss rppd w=1u l=3.3u
xi1p o1n o0p t1i vss sg13_lv_nmos w=3.75u l=0.3u
xi1n o1p o0n t1i vss sg13_lv_nmos w=3.75u l=0.3u
xpa1p o1n injp t1pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpa1n o1p injn t1pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpc1p o1n o0p t1pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xpc1n o1p o0n t1pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xna1p o1n injn t1na vss sg13_lv_nmos w=15u l=0.3u ng=4
xna1n o1p injp t1na vss sg13_lv_nmos w=15u l=0.3u ng=4
xnc1p o1n o0p t1nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xnc1n o1p o0n t1nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xfix1p o1p vss cap_cmim w=10.35u l=10.35u
xfix1n o1n vss cap_cmim w=10.35u l=10.35u
xcap1o1p o1p sw1o1p cap_cmim w=10.6u l=10.6u
xsw1o1p sw1o1p band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o1p o1p sw0o1p cap_cmim w=7.3u l=7.3u
xsw0o1p sw0o1p band0b vss vss sg13_lv_nmos w=6.5u l=0.13u
xcap1o1n o1n sw1o1n cap_cmim w=10.6u l=10.6u
xsw1o1n sw1o1n band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o1n o1n sw0o1n cap_cmim w=7.3u l=7.3u
xsw0o1n sw0o1n band0b vss vss sg13_lv_nmos w=6.5u l=0.13u

* stage 2, sized as stage 0
xload2p vdd o2p vss rppd w=1u l=3.3u
xload2n vdd o2n vss rppd w=1u l=3.3u
xi2p o2n o1p t2i vss sg13_lv_nmos w=3.75u l=0.3u
xi2n o2p o1n t2i vss sg13_lv_nmos w=3.75u l=0.3u
xpa2p o2n injp t2pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpa2n o2p injn t2pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpc2p o2n o1p t2pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xpc2n o2p o1n t2pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xna2p o2n injn t2na vss sg13_lv_nmos w=15u l=0.3u ng=4
xna2n o2p injp t2na vss sg13_lv_nmos w=15u l=0.3u ng=4
xnc2p o2n o1p t2nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xnc2n o2p o1n t2nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xfix2p o2p vss cap_cmim w=10.35u l=10.35u
xfix2n o2n vss cap_cmim w=10.35u l=10.35u
xcap1o2p o2p sw1o2p cap_cmim w=10.6u l=10.6u
xsw1o2p sw1o2p band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o2p o2p sw0o2p cap_cmim w=7.3u l=7.3u
xsw0o2p sw0o2p band0b vss vss sg13_lv_nmos w=6.5u l=0.13u
xcap1o2n o2n sw1o2n cap_cmim w=10.6u l=10.6u
xsw1o2n sw1o2n band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o2n o2n sw0o2n cap_cmim w=7.3u l=7.3u
xsw0o2n sw0o2n band0b vss vss sg13_lv_nmos w=6.5u l=0.13u

* stage 3, sized as stage 0
xload3p vdd o3p vss rppd w=1u l=3.3u
xload3n vdd o3n vss rppd w=1u l=3.3u
xi3p o3n o2p t3i vss sg13_lv_nmos w=3.75u l=0.3u
xi3n o3p o2n t3i vss sg13_lv_nmos w=3.75u l=0.3u
xpa3p o3n injp t3pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpa3n o3p injn t3pa vss sg13_lv_nmos w=15u l=0.3u ng=4
xpc3p o3n o2p t3pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xpc3n o3p o2n t3pc vss sg13_lv_nmos w=28u l=0.3u ng=4
xna3p o3n injn t3na vss sg13_lv_nmos w=15u l=0.3u ng=4
xna3n o3p injp t3na vss sg13_lv_nmos w=15u l=0.3u ng=4
xnc3p o3n o2p t3nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xnc3n o3p o2n t3nc vss sg13_lv_nmos w=28u l=0.3u ng=4
xfix3p o3p vss cap_cmim w=10.35u l=10.35u
xfix3n o3n vss cap_cmim w=10.35u l=10.35u
xcap1o3p o3p sw1o3p cap_cmim w=10.6u l=10.6u
xsw1o3p sw1o3p band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o3p o3p sw0o3p cap_cmim w=7.3u l=7.3u
xsw0o3p sw0o3p band0b vss vss sg13_lv_nmos w=6.5u l=0.13u
xcap1o3n o3n sw1o3n cap_cmim w=10.6u l=10.6u
xsw1o3n sw1o3n band1b vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xcap0o3n o3n sw0o3n cap_cmim w=7.3u l=7.3u
xsw0o3n sw0o3n band0b vss vss sg13_lv_nmos w=6.5u l=0.13u

.ends ring_core
