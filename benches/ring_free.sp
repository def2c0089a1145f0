ring free running, injection off

.param band=0
.param vcm=0.6

vdd vdd 0 {vdd}
* ring supply through its own meter
vcore vdd vddcore 0

* reference held at its common mode, so no edge reaches the injectors
vrefp srcp 0 {vcm}
vrefn srcn 0 {vcm}
rsrcp srcp refp 50
rsrcn srcn refn 50

* bias, 50 uA into each bias port
ibiasrep vdd biasrep 50u
ibiasdac vdd biasdac 50u

xreplica refp refn injp injn biasrep vdd 0 replica
xcore o0p o0n o1p o1n o2p o2n o3p o3n injp injn
+ t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ band0 band1 vddcore 0 ring_core
xdac t0i t0pa t0pc t0na t0nc t1i t1pa t1pc t1na t1nc t2i t2pa t2pc t2na t2nc t3i t3pa t3pc t3na t3nc
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15
+ inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ biasdac vdd 0 ring_dac

* band
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*floor(band/2)}

* every inj bit low, so each complement carries 15 units
vinj0 inj0 0 0
vinj1 inj1 0 0
vinj2 inj2 0 0
vinj3 inj3 0 0
vinj4 inj4 0 0
vinj5 inj5 0 0
vinj6 inj6 0 0
vinj7 inj7 0 0
vinj8 inj8 0 0
vinj9 inj9 0 0
vinj10 inj10 0 0
vinj11 inj11 0 0
vinj12 inj12 0 0
vinj13 inj13 0 0
vinj14 inj14 0 0
vinj15 inj15 0 0
vinj16 inj16 0 0
vinj17 inj17 0 0
vinj18 inj18 0 0
vinj19 inj19 0 0
vinj20 inj20 0 0
vinj21 inj21 0 0
vinj22 inj22 0 0
vinj23 inj23 0 0
vinj24 inj24 0 0
vinj25 inj25 0 0
vinj26 inj26 0 0
vinj27 inj27 0 0
vinj28 inj28 0 0
vinj29 inj29 0 0
vinj30 inj30 0 0
vinj31 inj31 0 0

* loads: one cml2cmos a phase as in the lane, so each ring node feeds two buffer inputs,
* plus one on the replica for the reference divider
xbuf0 o0p o0n clk0 vdd 0 cml2cmos
xbuf1 o1p o1n clk1 vdd 0 cml2cmos
xbuf2 o2p o2n clk2 vdd 0 cml2cmos
xbuf3 o3p o3n clk3 vdd 0 cml2cmos
xbuf4 o0n o0p clk4 vdd 0 cml2cmos
xbuf5 o1n o1p clk5 vdd 0 cml2cmos
xbuf6 o2n o2p clk6 vdd 0 cml2cmos
xbuf7 o3n o3p clk7 vdd 0 cml2cmos
xbufref injp injn clkref vdd 0 cml2cmos
* slicer clock and retimer inputs, estimated
cclk0 clk0 0 50f
cclk1 clk1 0 50f
cclk2 clk2 0 50f
cclk3 clk3 0 50f
cclk4 clk4 0 50f
cclk5 clk5 0 50f
cclk6 clk6 0 50f
cclk7 clk7 0 50f
cclkref clkref 0 20f

* wire, estimated
cwire0p o0p 0 10f
cwire0n o0n 0 10f
cwire1p o1p 0 10f
cwire1n o1n 0 10f
cwire2p o2p 0 10f
cwire2n o2n 0 10f
cwire3p o3p 0 10f
cwire3n o3n 0 10f
cwireinjp injp 0 20f
cwireinjn injn 0 20f

.ic v(o0p)=1.2 v(o0n)=0.8

.control
set num_threads=1

* band 0
tran 10p 32n
let diff0 = v(o0p) - v(o0n)
meas tran first0 when diff0=0 rise=1 from=12n
meas tran last0 when diff0=0 rise=6 from=12n
meas tran high0 max v(o0p) from=12n to=32n
meas tran low0 min v(o0p) from=12n to=32n
meas tran icore0 avg i(vcore) from=12n to=32n
let f_band0_mhz = 5/(last0 - first0)/1e6
let swing_band0_mv = (high0 - low0)*1e3
let stage_band0_ua = icore0/4*1e6
print f_band0_mhz swing_band0_mv stage_band0_ua
setplot const
let keep0 = tran1.f_band0_mhz

* band 1
alterparam band=1
reset
tran 10p 32n
let diff1 = v(o0p) - v(o0n)
meas tran first1 when diff1=0 rise=1 from=12n
meas tran last1 when diff1=0 rise=6 from=12n
meas tran high1 max v(o0p) from=12n to=32n
meas tran low1 min v(o0p) from=12n to=32n
meas tran icore1 avg i(vcore) from=12n to=32n
let f_band1_mhz = 5/(last1 - first1)/1e6
let swing_band1_mv = (high1 - low1)*1e3
let stage_band1_ua = icore1/4*1e6
print f_band1_mhz swing_band1_mv stage_band1_ua
setplot const
let keep1 = tran2.f_band1_mhz

* band 2
alterparam band=2
reset
tran 10p 32n
let diff2 = v(o0p) - v(o0n)
meas tran first2 when diff2=0 rise=1 from=12n
meas tran last2 when diff2=0 rise=6 from=12n
meas tran high2 max v(o0p) from=12n to=32n
meas tran low2 min v(o0p) from=12n to=32n
meas tran icore2 avg i(vcore) from=12n to=32n
let f_band2_mhz = 5/(last2 - first2)/1e6
let swing_band2_mv = (high2 - low2)*1e3
let stage_band2_ua = icore2/4*1e6
print f_band2_mhz swing_band2_mv stage_band2_ua
setplot const
let keep2 = tran3.f_band2_mhz

* band 3
alterparam band=3
reset
tran 10p 32n
let diff3 = v(o0p) - v(o0n)
meas tran first3 when diff3=0 rise=1 from=12n
meas tran last3 when diff3=0 rise=6 from=12n
meas tran high3 max v(o0p) from=12n to=32n
meas tran low3 min v(o0p) from=12n to=32n
meas tran icore3 avg i(vcore) from=12n to=32n
let f_band3_mhz = 5/(last3 - first3)/1e6
let swing_band3_mv = (high3 - low3)*1e3
let stage_band3_ua = icore3/4*1e6
print f_band3_mhz swing_band3_mv stage_band3_ua
setplot const
let keep3 = tran4.f_band3_mhz

* band nearest the reference
let offsets = vector(4)
let offsets[0] = abs(keep0/500 - 1)
let offsets[1] = abs(keep1/500 - 1)
let offsets[2] = abs(keep2/500 - 1)
let offsets[3] = abs(keep3/500 - 1)
let best = vecmin(offsets)
let nearest_band = (offsets[1] eq best) + 2*(offsets[2] eq best) + 3*(offsets[3] eq best)
let residual_pct = best*100
print nearest_band residual_pct
.endc
.end
