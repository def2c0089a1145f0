.subckt trackring refp refn idac band0 band1 fine0 fine1 fine2 fine3 clktrack vdd vss

* references mirrored off the main ring's dac, since bias has no outputs to spare
xbias idac itrackdac itrackrep vdd vss trackbias ; 50 ua each to the dac and the replica

* a replica of its own on the reference, loaded as the main one, so the off injector pairs pull this ring as they pull the main ring
xreplica refp refn injp injn itrackrep vdd vss replica ; the main ring's replica, on the same reference
cwireinjp injp vss 10f
cwireinjn injn vss 10f
* in place of the reference buffer on the main replica
xloadref injp injn vdd vss bufferload ; the reference buffer's input, without its current

* the ring, every injector off
xring o0p o0n o1p o1n o2p o2n o3p o3n injp injn
+ t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ band0 band1 fine0 fine1 fine2 fine3 vdd vss ring_core ; the main ring's core, on its frequency code
xdac t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ itrackdac vdd vss ring_dac ; every inj input low, as the main dac's during every count

* tails, as in clockpath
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

* ring nodes to the buffer and the loads, as in clockpath
cwireo0p o0p vss 10f
cwireo0n o0n vss 10f
cwireo1p o1p vss 10f
cwireo1n o1n vss 10f
cwireo2p o2p vss 10f
cwireo2n o2n vss 10f
cwireo3p o3p vss 10f
cwireo3n o3n vss 10f

* every node loaded by two buffer inputs, as in clockpath: one buffer and seven loads
xbuffer o0p o0n cktrack vdd vss cml2cmos ; as clockpath's xbuffer0
xload4 o0n o0p vdd vss bufferload ; as clockpath's xbuffer4
xload1 o1p o1n vdd vss bufferload ; as xbuffer1
xload5 o1n o1p vdd vss bufferload ; as xbuffer5
xload2 o2p o2n vdd vss bufferload ; as xbuffer2
xload6 o2n o2p vdd vss bufferload ; as xbuffer6
xload3 o3p o3n vdd vss bufferload ; as xbuffer3
xload7 o3n o3p vdd vss bufferload ; as xbuffer7

* divided by four
xdivide cktrack half vdd vss div2 ; as the lane's xdiv250
xdividelast half clktrack vdd vss div2 ; as xdiv125, clktrack near 125 mhz
cwirecktrack cktrack vss 10f
cwirehalf half vss 10f

.ends trackring
