ring locked to the reference through the replica

.param code=0
* the band that band pick finds at each corner, keyed on the corner's supply
.param band={vdd < 1.17 ? 3 : vdd > 1.23 ? 1 : 2}
.param offset=0
.param tstep=24n
.param tstop=48n
.param lockcycles=6
.param fref={500e6*(1+offset/100)}
.param tref={1/fref}
.param vcm=0.6
.param vswing=0.15
.csparam code={code}
.csparam band={band}
.csparam offset={offset}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tref={tref}
.csparam lockcycles={lockcycles}

* rotator code to inj
.func leaving(c) {floor(c/8)}
.func moved(c) {c-8*floor(c/8)}
.func entering(c) {leaving(c)+1-8*floor((leaving(c)+1)/8)}
.func units(c,m) {(m == leaving(c)) * (8 - moved(c)) + (m == entering(c)) * moved(c)}
.func injbit(c,j) {floor(units(c,floor(j/4))/pow(2,j-4*floor(j/4))) - 2*floor(units(c,floor(j/4))/pow(2,j-4*floor(j/4)+1))}
.param previous={code+63-64*floor((code+63)/64)}

vdd vdd 0 {vdd}
* ring supply through its own meter
vcore vdd vddcore 0

* reference, 600 mVppd, 100 ps edges, 50 ohm a side
vrefp srcp 0 pulse({vcm-vswing} {vcm+vswing} {tref/4} 100p 100p {tref/2-100p} {tref})
vrefn srcn 0 pulse({vcm+vswing} {vcm-vswing} {tref/4} 100p 100p {tref/2-100p} {tref})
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

* inj bits step from the previous code to code at tstep
vinj0 inj0 0 pwl(0 {vdd*injbit(previous,0)} {tstep} {vdd*injbit(previous,0)} {tstep+50p} {vdd*injbit(code,0)})
vinj1 inj1 0 pwl(0 {vdd*injbit(previous,1)} {tstep} {vdd*injbit(previous,1)} {tstep+50p} {vdd*injbit(code,1)})
vinj2 inj2 0 pwl(0 {vdd*injbit(previous,2)} {tstep} {vdd*injbit(previous,2)} {tstep+50p} {vdd*injbit(code,2)})
vinj3 inj3 0 pwl(0 {vdd*injbit(previous,3)} {tstep} {vdd*injbit(previous,3)} {tstep+50p} {vdd*injbit(code,3)})
vinj4 inj4 0 pwl(0 {vdd*injbit(previous,4)} {tstep} {vdd*injbit(previous,4)} {tstep+50p} {vdd*injbit(code,4)})
vinj5 inj5 0 pwl(0 {vdd*injbit(previous,5)} {tstep} {vdd*injbit(previous,5)} {tstep+50p} {vdd*injbit(code,5)})
vinj6 inj6 0 pwl(0 {vdd*injbit(previous,6)} {tstep} {vdd*injbit(previous,6)} {tstep+50p} {vdd*injbit(code,6)})
vinj7 inj7 0 pwl(0 {vdd*injbit(previous,7)} {tstep} {vdd*injbit(previous,7)} {tstep+50p} {vdd*injbit(code,7)})
vinj8 inj8 0 pwl(0 {vdd*injbit(previous,8)} {tstep} {vdd*injbit(previous,8)} {tstep+50p} {vdd*injbit(code,8)})
vinj9 inj9 0 pwl(0 {vdd*injbit(previous,9)} {tstep} {vdd*injbit(previous,9)} {tstep+50p} {vdd*injbit(code,9)})
vinj10 inj10 0 pwl(0 {vdd*injbit(previous,10)} {tstep} {vdd*injbit(previous,10)} {tstep+50p} {vdd*injbit(code,10)})
vinj11 inj11 0 pwl(0 {vdd*injbit(previous,11)} {tstep} {vdd*injbit(previous,11)} {tstep+50p} {vdd*injbit(code,11)})
vinj12 inj12 0 pwl(0 {vdd*injbit(previous,12)} {tstep} {vdd*injbit(previous,12)} {tstep+50p} {vdd*injbit(code,12)})
vinj13 inj13 0 pwl(0 {vdd*injbit(previous,13)} {tstep} {vdd*injbit(previous,13)} {tstep+50p} {vdd*injbit(code,13)})
vinj14 inj14 0 pwl(0 {vdd*injbit(previous,14)} {tstep} {vdd*injbit(previous,14)} {tstep+50p} {vdd*injbit(code,14)})
vinj15 inj15 0 pwl(0 {vdd*injbit(previous,15)} {tstep} {vdd*injbit(previous,15)} {tstep+50p} {vdd*injbit(code,15)})
vinj16 inj16 0 pwl(0 {vdd*injbit(previous,16)} {tstep} {vdd*injbit(previous,16)} {tstep+50p} {vdd*injbit(code,16)})
vinj17 inj17 0 pwl(0 {vdd*injbit(previous,17)} {tstep} {vdd*injbit(previous,17)} {tstep+50p} {vdd*injbit(code,17)})
vinj18 inj18 0 pwl(0 {vdd*injbit(previous,18)} {tstep} {vdd*injbit(previous,18)} {tstep+50p} {vdd*injbit(code,18)})
vinj19 inj19 0 pwl(0 {vdd*injbit(previous,19)} {tstep} {vdd*injbit(previous,19)} {tstep+50p} {vdd*injbit(code,19)})
vinj20 inj20 0 pwl(0 {vdd*injbit(previous,20)} {tstep} {vdd*injbit(previous,20)} {tstep+50p} {vdd*injbit(code,20)})
vinj21 inj21 0 pwl(0 {vdd*injbit(previous,21)} {tstep} {vdd*injbit(previous,21)} {tstep+50p} {vdd*injbit(code,21)})
vinj22 inj22 0 pwl(0 {vdd*injbit(previous,22)} {tstep} {vdd*injbit(previous,22)} {tstep+50p} {vdd*injbit(code,22)})
vinj23 inj23 0 pwl(0 {vdd*injbit(previous,23)} {tstep} {vdd*injbit(previous,23)} {tstep+50p} {vdd*injbit(code,23)})
vinj24 inj24 0 pwl(0 {vdd*injbit(previous,24)} {tstep} {vdd*injbit(previous,24)} {tstep+50p} {vdd*injbit(code,24)})
vinj25 inj25 0 pwl(0 {vdd*injbit(previous,25)} {tstep} {vdd*injbit(previous,25)} {tstep+50p} {vdd*injbit(code,25)})
vinj26 inj26 0 pwl(0 {vdd*injbit(previous,26)} {tstep} {vdd*injbit(previous,26)} {tstep+50p} {vdd*injbit(code,26)})
vinj27 inj27 0 pwl(0 {vdd*injbit(previous,27)} {tstep} {vdd*injbit(previous,27)} {tstep+50p} {vdd*injbit(code,27)})
vinj28 inj28 0 pwl(0 {vdd*injbit(previous,28)} {tstep} {vdd*injbit(previous,28)} {tstep+50p} {vdd*injbit(code,28)})
vinj29 inj29 0 pwl(0 {vdd*injbit(previous,29)} {tstep} {vdd*injbit(previous,29)} {tstep+50p} {vdd*injbit(code,29)})
vinj30 inj30 0 pwl(0 {vdd*injbit(previous,30)} {tstep} {vdd*injbit(previous,30)} {tstep+50p} {vdd*injbit(code,30)})
vinj31 inj31 0 pwl(0 {vdd*injbit(previous,31)} {tstep} {vdd*injbit(previous,31)} {tstep+50p} {vdd*injbit(code,31)})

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
tran 10p $&tstop
let rotator_code = code
let band_code = band
let offset_pct = offset
print rotator_code band_code offset_pct

let dref = v(refp) - v(refn)
let d0 = v(o0p) - v(o0n)
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
let period = tref
let tend = tstop
let tstart = tstep

* last full reference cycle
meas tran tlast when dref=0 rise=last
let tmark = tlast - 2*period
meas tran tref0 when dref=0 rise=1 from=$&tmark

* phase of each node, ps after the reference edge, within one period
meas tran x0p when d0=0 rise=1 from=$&tref0
meas tran x1p when d1=0 rise=1 from=$&tref0
meas tran x2p when d2=0 rise=1 from=$&tref0
meas tran x3p when d3=0 rise=1 from=$&tref0
meas tran x0n when d0=0 fall=1 from=$&tref0
meas tran x1n when d1=0 fall=1 from=$&tref0
meas tran x2n when d2=0 fall=1 from=$&tref0
meas tran x3n when d3=0 fall=1 from=$&tref0
let period_ps = period*1e12
let phase_o0p_ps = (x0p - tref0)*1e12
let phase_o1p_ps = (x1p - tref0)*1e12
let phase_o2p_ps = (x2p - tref0)*1e12
let phase_o3p_ps = (x3p - tref0)*1e12
let phase_o0n_ps = (x0n - tref0)*1e12
let phase_o1n_ps = (x1n - tref0)*1e12
let phase_o2n_ps = (x2n - tref0)*1e12
let phase_o3n_ps = (x3n - tref0)*1e12
let phase_o0p_ps = phase_o0p_ps - period_ps*floor(phase_o0p_ps/period_ps)
let phase_o1p_ps = phase_o1p_ps - period_ps*floor(phase_o1p_ps/period_ps)
let phase_o2p_ps = phase_o2p_ps - period_ps*floor(phase_o2p_ps/period_ps)
let phase_o3p_ps = phase_o3p_ps - period_ps*floor(phase_o3p_ps/period_ps)
let phase_o0n_ps = phase_o0n_ps - period_ps*floor(phase_o0n_ps/period_ps)
let phase_o1n_ps = phase_o1n_ps - period_ps*floor(phase_o1n_ps/period_ps)
let phase_o2n_ps = phase_o2n_ps - period_ps*floor(phase_o2n_ps/period_ps)
let phase_o3n_ps = phase_o3n_ps - period_ps*floor(phase_o3n_ps/period_ps)
print phase_o0p_ps phase_o1p_ps phase_o2p_ps phase_o3p_ps phase_o0n_ps phase_o1n_ps phase_o2n_ps phase_o3n_ps


* worst gap between adjacent nodes against an eighth of the period
let gaps = vector(8)
let gaps[0] = phase_o1p_ps - phase_o0p_ps
let gaps[1] = phase_o2p_ps - phase_o1p_ps
let gaps[2] = phase_o3p_ps - phase_o2p_ps
let gaps[3] = phase_o0n_ps - phase_o3p_ps
let gaps[4] = phase_o1n_ps - phase_o0n_ps
let gaps[5] = phase_o2n_ps - phase_o1n_ps
let gaps[6] = phase_o3n_ps - phase_o2n_ps
let gaps[7] = phase_o0p_ps - phase_o3n_ps
let gaps = gaps - period_ps*floor(gaps/period_ps)
let spacing_error_ps = vecmax(abs(gaps - period_ps/8))
print spacing_error_ps

* lock: the o0p phase at each of the last lockcycles reference edges stays within 5 ps of the final one
let final = x0p - tref0
let locked = 1
let k = 1
while k le lockcycles
  let tcheck = tref0 - k*period
  let twin = tcheck + final - period/2
  let xl = 0
  meas tran xl when d0=0 rise=1 from=$&twin
  if abs(xl - tcheck - final) ge 5e-12
    let locked = 0
  end
  let k = k + 1
end

* ring frequency over half as many of its own cycles, which a ring up to half as fast still makes
let tfrom = tend - (lockcycles + 1)*period
let count = floor(lockcycles/2)
meas tran ring_a when d0=0 rise=1 from=$&tfrom
meas tran ring_b when d0=0 rise=$&count from=$&tfrom
let f_ring_mhz = (count - 1)/(ring_b - ring_a)/1e6
let f_ref_mhz = 1/period/1e6
print f_ring_mhz f_ref_mhz locked

* settling: the last cycle after tstep whose o0p phase is 5 ps or more from the final one
let settle_ps = 0
let k = 1
let search = 1
while search gt 0
  let tcheck = tref0 - k*period
  if tcheck lt tstart or k gt 200
    let search = 0
  else
    let twin = tcheck + final - period/2
    let xk = 0
    meas tran xk when d0=0 rise=1 from=$&twin
    let err = abs(xk - tcheck - final)
    if err ge 5e-12
      let settle_ps = (tcheck + period - tstart)*1e12
      let search = 0
    end
    let k = k + 1
  end
end
print settle_ps

* levels of the ring and of the replica that drives the injectors
meas tran ring_high max v(o0p) from=$&tfrom to=$&tend
meas tran ring_low min v(o0p) from=$&tfrom to=$&tend
meas tran inj_high max v(injp) from=$&tfrom to=$&tend
meas tran inj_low min v(injp) from=$&tfrom to=$&tend
let ring_swing_mv = (ring_high - ring_low)*1e3
let ring_cm_mv = (ring_high + ring_low)/2*1e3
let inj_swing_mv = (inj_high - inj_low)*1e3
let inj_cm_mv = (inj_high + inj_low)/2*1e3
print ring_swing_mv ring_cm_mv inj_swing_mv inj_cm_mv

meas tran icore avg i(vcore) from=$&tfrom to=$&tend
let stage_ua = icore/4*1e6
print stage_ua
.endc
.end
