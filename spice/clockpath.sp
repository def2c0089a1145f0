.subckt clockpath refp refn irep idac band0 band1 fine0 fine1 fine2 fine3
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ckref vdd vss

xreplica refp refn injp injn irep vdd vss replica
* replica to the ring's edge, about 50 um; the lines across the ring are in its layout
cwireinjp injp vss 10f
cwireinjn injn vss 10f

xring o0p o0n o1p o1n o2p o2n o3p o3n injp injn
+ t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ band0 band1 fine0 fine1 fine2 fine3 vdd vss ring_core
xdac t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ idac vdd vss ring_dac

* tails between ring_core and ring_dac
* about 50 um of route from each pair to its dac cells at 0.2 fF/um
cwiret0i t0i vss 10f
cwiret0pa t0pa vss 10f
cwiret0pc t0pc vss 10f
cwiret0na t0na vss 10f
cwiret0nc t0nc vss 10f
cwiret1i t1i vss 10f
cwiret1pa t1pa vss 10f
cwiret1pc t1pc vss 10f
cwiret1na t1na vss 10f
cwiret1nc t1nc vss 10f
cwiret2i t2i vss 10f
cwiret2pa t2pa vss 10f
cwiret2pc t2pc vss 10f
cwiret2na t2na vss 10f
cwiret2nc t2nc vss 10f
cwiret3i t3i vss 10f
cwiret3pa t3pa vss 10f
cwiret3pc t3pc vss 10f
cwiret3na t3na vss 10f
cwiret3nc t3nc vss 10f

* ring nodes to the buffers, about 50 um; the bank's own routing is in the ring's layout
cwireo0p o0p vss 10f
cwireo0n o0n vss 10f
cwireo1p o1p vss 10f
cwireo1n o1n vss 10f
cwireo2p o2p vss 10f
cwireo2n o2n vss 10f
cwireo3p o3p vss 10f
cwireo3n o3n vss 10f

* one buffer a phase, each ring node loaded by two
xbuffer0 o0p o0n ck0 vdd vss cml2cmos
xbuffer1 o1p o1n ck1 vdd vss cml2cmos
xbuffer2 o2p o2n ck2 vdd vss cml2cmos
xbuffer3 o3p o3n ck3 vdd vss cml2cmos
xbuffer4 o0n o0p ck4 vdd vss cml2cmos
xbuffer5 o1n o1p ck5 vdd vss cml2cmos
xbuffer6 o2n o2p ck6 vdd vss cml2cmos
xbuffer7 o3n o3p ck7 vdd vss cml2cmos
xbufferref injp injn ckref vdd vss cml2cmos

.ends clockpath
