.subckt ring_core o0p o0n o1p o1n o2p o2n o3p o3n injp injn
+ t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ band0 band1 fine0 fine1 fine2 fine3 vdd vss

* code inverters
* minimum size, static gates of the bank switches
xfine0p fine0b fine0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfine0n fine0b fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfine1p fine1b fine1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfine1n fine1b fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfine2p fine2b fine2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfine2n fine2b fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfine3p fine3b fine3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfine3n fine3b fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u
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
* internal, n1 = 14 units, fingers on the 10 nm grid that keeps their gate lines on grid
xi0p o0n o3n t0i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xi0n o0p o3p t0i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
* + injector, 8 units at most
xpa0p o0n injp t0pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpa0n o0p injn t0pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
* + complement, 15 units at code 0, its fingers on the 5 nm grid
xpc0p o0n o3n t0pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xpc0n o0p o3p t0pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
* - injector, 8 units at most
xna0p o0n injn t0na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xna0n o0p injp t0na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
* - complement, 15 units at code 0
xnc0p o0n o3n t0nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xnc0n o0p o3p t0nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4

* dummies, one finger at either end of each pair on its diffusion, every terminal on the tail
xdna0 t0na t0na t0na vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdpa0 t0pa t0pa t0pa vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdi0 t0i t0i t0i vss sg13_lv_nmos w=4.72u l=0.3u m=2
xdnc0 t0nc t0nc t0nc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xdpc0 t0pc t0pc t0pc vss sg13_lv_nmos w=5.06u l=0.3u m=2

* fixed load
* 104 fF: the 148 fF that put code 63 near 505 MHz at ss and 125 C with 5 fF of wiring a node,
* less the 44 fF by which the drawn ring's extracted wiring on each node exceeds those 5 fF
xfix0p o0p vss cap_cmim w=8.29u l=8.29u
xfix0n o0n vss cap_cmim w=8.29u l=8.29u

* frequency bank
* bit k switches 2^k units in while it is low: fine0..fine3 are bits 0..3, band0 and band1 bits 4 and 5
* a unit of 4.8 fF spans the code at least 1.6 to 1 at ff and 125 C with steps under 1.25 % at ss and -40 C
* switches of 0.42 um a unit, about 1 um for each 11 fF, keep their rc under 10 ps
* m scales each capacitor with its switch, so the weights stay binary
* bits 0 and 1 have 4 % and 2 % larger units, for the larger share of wiring on their small bottom plates
xcap0o0p o0p sw0o0p cap_cmim w=1.765u l=1.765u m=1
xsw0o0p sw0o0p fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o0p o0p sw1o0p cap_cmim w=1.745u l=1.745u m=2
xsw1o0p sw1o0p fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o0p o0p sw2o0p cap_cmim w=1.73u l=1.73u m=4
xsw2o0p sw2o0p fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o0p o0p sw3o0p cap_cmim w=1.73u l=1.73u m=8
xsw3o0p sw3o0p fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o0p o0p sw4o0p cap_cmim w=1.73u l=1.73u m=16
xsw4o0p sw4o0p band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o0p o0p sw5o0p cap_cmim w=1.73u l=1.73u m=32
xsw5o0p sw5o0p band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32
xcap0o0n o0n sw0o0n cap_cmim w=1.765u l=1.765u m=1
xsw0o0n sw0o0n fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o0n o0n sw1o0n cap_cmim w=1.745u l=1.745u m=2
xsw1o0n sw1o0n fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o0n o0n sw2o0n cap_cmim w=1.73u l=1.73u m=4
xsw2o0n sw2o0n fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o0n o0n sw3o0n cap_cmim w=1.73u l=1.73u m=8
xsw3o0n sw3o0n fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o0n o0n sw4o0n cap_cmim w=1.73u l=1.73u m=16
xsw4o0n sw4o0n band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o0n o0n sw5o0n cap_cmim w=1.73u l=1.73u m=32
xsw5o0n sw5o0n band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32

* stage 1, sized as stage 0
xload1p vdd o1p vss rppd w=1u l=3.3u
xload1n vdd o1n vss rppd w=1u l=3.3u
xi1p o1n o0p t1i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xi1n o1p o0n t1i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xpa1p o1n injp t1pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpa1n o1p injn t1pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpc1p o1n o0p t1pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xpc1n o1p o0n t1pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xna1p o1n injn t1na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xna1n o1p injp t1na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xnc1p o1n o0p t1nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xnc1n o1p o0n t1nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xdna1 t1na t1na t1na vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdpa1 t1pa t1pa t1pa vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdi1 t1i t1i t1i vss sg13_lv_nmos w=4.72u l=0.3u m=2
xdnc1 t1nc t1nc t1nc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xdpc1 t1pc t1pc t1pc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xfix1p o1p vss cap_cmim w=8.29u l=8.29u
xfix1n o1n vss cap_cmim w=8.29u l=8.29u
xcap0o1p o1p sw0o1p cap_cmim w=1.765u l=1.765u m=1
xsw0o1p sw0o1p fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o1p o1p sw1o1p cap_cmim w=1.745u l=1.745u m=2
xsw1o1p sw1o1p fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o1p o1p sw2o1p cap_cmim w=1.73u l=1.73u m=4
xsw2o1p sw2o1p fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o1p o1p sw3o1p cap_cmim w=1.73u l=1.73u m=8
xsw3o1p sw3o1p fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o1p o1p sw4o1p cap_cmim w=1.73u l=1.73u m=16
xsw4o1p sw4o1p band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o1p o1p sw5o1p cap_cmim w=1.73u l=1.73u m=32
xsw5o1p sw5o1p band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32
xcap0o1n o1n sw0o1n cap_cmim w=1.765u l=1.765u m=1
xsw0o1n sw0o1n fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o1n o1n sw1o1n cap_cmim w=1.745u l=1.745u m=2
xsw1o1n sw1o1n fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o1n o1n sw2o1n cap_cmim w=1.73u l=1.73u m=4
xsw2o1n sw2o1n fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o1n o1n sw3o1n cap_cmim w=1.73u l=1.73u m=8
xsw3o1n sw3o1n fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o1n o1n sw4o1n cap_cmim w=1.73u l=1.73u m=16
xsw4o1n sw4o1n band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o1n o1n sw5o1n cap_cmim w=1.73u l=1.73u m=32
xsw5o1n sw5o1n band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32

* stage 2, sized as stage 0
xload2p vdd o2p vss rppd w=1u l=3.3u
xload2n vdd o2n vss rppd w=1u l=3.3u
xi2p o2n o1p t2i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xi2n o2p o1n t2i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xpa2p o2n injp t2pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpa2n o2p injn t2pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpc2p o2n o1p t2pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xpc2n o2p o1n t2pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xna2p o2n injn t2na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xna2n o2p injp t2na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xnc2p o2n o1p t2nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xnc2n o2p o1n t2nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xdna2 t2na t2na t2na vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdpa2 t2pa t2pa t2pa vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdi2 t2i t2i t2i vss sg13_lv_nmos w=4.72u l=0.3u m=2
xdnc2 t2nc t2nc t2nc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xdpc2 t2pc t2pc t2pc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xfix2p o2p vss cap_cmim w=8.29u l=8.29u
xfix2n o2n vss cap_cmim w=8.29u l=8.29u
xcap0o2p o2p sw0o2p cap_cmim w=1.765u l=1.765u m=1
xsw0o2p sw0o2p fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o2p o2p sw1o2p cap_cmim w=1.745u l=1.745u m=2
xsw1o2p sw1o2p fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o2p o2p sw2o2p cap_cmim w=1.73u l=1.73u m=4
xsw2o2p sw2o2p fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o2p o2p sw3o2p cap_cmim w=1.73u l=1.73u m=8
xsw3o2p sw3o2p fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o2p o2p sw4o2p cap_cmim w=1.73u l=1.73u m=16
xsw4o2p sw4o2p band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o2p o2p sw5o2p cap_cmim w=1.73u l=1.73u m=32
xsw5o2p sw5o2p band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32
xcap0o2n o2n sw0o2n cap_cmim w=1.765u l=1.765u m=1
xsw0o2n sw0o2n fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o2n o2n sw1o2n cap_cmim w=1.745u l=1.745u m=2
xsw1o2n sw1o2n fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o2n o2n sw2o2n cap_cmim w=1.73u l=1.73u m=4
xsw2o2n sw2o2n fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o2n o2n sw3o2n cap_cmim w=1.73u l=1.73u m=8
xsw3o2n sw3o2n fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o2n o2n sw4o2n cap_cmim w=1.73u l=1.73u m=16
xsw4o2n sw4o2n band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o2n o2n sw5o2n cap_cmim w=1.73u l=1.73u m=32
xsw5o2n sw5o2n band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32

* stage 3, sized as stage 0
xload3p vdd o3p vss rppd w=1u l=3.3u
xload3n vdd o3n vss rppd w=1u l=3.3u
xi3p o3n o2p t3i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xi3n o3p o2n t3i vss sg13_lv_nmos w=18.88u l=0.3u ng=4
xpa3p o3n injp t3pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpa3n o3p injn t3pa vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xpc3p o3n o2p t3pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xpc3n o3p o2n t3pc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xna3p o3n injn t3na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xna3n o3p injp t3na vss sg13_lv_nmos w=10.8u l=0.3u ng=4
xnc3p o3n o2p t3nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xnc3n o3p o2n t3nc vss sg13_lv_nmos w=20.24u l=0.3u ng=4
xdna3 t3na t3na t3na vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdpa3 t3pa t3pa t3pa vss sg13_lv_nmos w=2.7u l=0.3u m=2
xdi3 t3i t3i t3i vss sg13_lv_nmos w=4.72u l=0.3u m=2
xdnc3 t3nc t3nc t3nc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xdpc3 t3pc t3pc t3pc vss sg13_lv_nmos w=5.06u l=0.3u m=2
xfix3p o3p vss cap_cmim w=8.29u l=8.29u
xfix3n o3n vss cap_cmim w=8.29u l=8.29u
xcap0o3p o3p sw0o3p cap_cmim w=1.765u l=1.765u m=1
xsw0o3p sw0o3p fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o3p o3p sw1o3p cap_cmim w=1.745u l=1.745u m=2
xsw1o3p sw1o3p fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o3p o3p sw2o3p cap_cmim w=1.73u l=1.73u m=4
xsw2o3p sw2o3p fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o3p o3p sw3o3p cap_cmim w=1.73u l=1.73u m=8
xsw3o3p sw3o3p fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o3p o3p sw4o3p cap_cmim w=1.73u l=1.73u m=16
xsw4o3p sw4o3p band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o3p o3p sw5o3p cap_cmim w=1.73u l=1.73u m=32
xsw5o3p sw5o3p band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32
xcap0o3n o3n sw0o3n cap_cmim w=1.765u l=1.765u m=1
xsw0o3n sw0o3n fine0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=1
xcap1o3n o3n sw1o3n cap_cmim w=1.745u l=1.745u m=2
xsw1o3n sw1o3n fine1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=2
xcap2o3n o3n sw2o3n cap_cmim w=1.73u l=1.73u m=4
xsw2o3n sw2o3n fine2b vss vss sg13_lv_nmos w=0.42u l=0.13u m=4
xcap3o3n o3n sw3o3n cap_cmim w=1.73u l=1.73u m=8
xsw3o3n sw3o3n fine3b vss vss sg13_lv_nmos w=0.42u l=0.13u m=8
xcap4o3n o3n sw4o3n cap_cmim w=1.73u l=1.73u m=16
xsw4o3n sw4o3n band0b vss vss sg13_lv_nmos w=0.42u l=0.13u m=16
xcap5o3n o3n sw5o3n cap_cmim w=1.73u l=1.73u m=32
xsw5o3n sw5o3n band1b vss vss sg13_lv_nmos w=0.42u l=0.13u m=32

.ends ring_core
