cml2cmos driven like the ring, at three input swings
.param period=2n cm={vdd - 0.23}

* supplies, one a copy and one for the loads, vdd as the reference level
vlow vlow 0 {vdd}
vmid vmid 0 {vdd}
vhigh vhigh 0 {vdd}
vload vload 0 {vdd}
vdd vdd 0 {vdd}

* ring nodes at 0.28, 0.33 and 0.38 V of single-ended swing, and the replica's at 0.48 V
* the ring and replica outputs are near sine waves (10 to 90 % in 690 and 500 ps at tt)
vlowp slowp 0 sin({cm} 0.140 {1/period} 0 0 0)
vlown slown 0 sin({cm} 0.140 {1/period} 0 0 180)
vmidp smidp 0 sin({cm} 0.165 {1/period} 0 0 0)
vmidn smidn 0 sin({cm} 0.165 {1/period} 0 0 180)
vhighp shighp 0 sin({cm} 0.190 {1/period} 0 0 0)
vhighn shighn 0 sin({cm} 0.190 {1/period} 0 0 180)
vrefp srefp 0 sin({cm} 0.240 {1/period} 0 0 0)
vrefn srefn 0 sin({cm} 0.240 {1/period} 0 0 180)

* ring loads as source impedance, about 1 kohm
xrlowp slowp lowp 0 rppd w=1u l=3.6u
xrlown slown lown 0 rppd w=1u l=3.6u
xrmidp smidp midp 0 rppd w=1u l=3.6u
xrmidn smidn midn 0 rppd w=1u l=3.6u
xrhighp shighp highp 0 rppd w=1u l=3.6u
xrhighn shighn highn 0 rppd w=1u l=3.6u
xrrefp srefp refp 0 rppd w=1u l=3.6u
xrrefn srefn refn 0 rppd w=1u l=3.6u

* buffers
xlow lowp lown low vlow 0 cml2cmos
xmid midp midn mid vmid 0 cml2cmos
xhigh highp highn high vhigh 0 cml2cmos
xref refp refn reference vload 0 cml2cmos

* loads: a slicer clock, a retiming phase buffer and 30 fF of wire each
vcm sliceri 0 0.7
vzero zero 0 0
xslicelow sliceri sliceri low zero zero zero zero zero zero qlow qblow vload 0 slicer
xslicemid sliceri sliceri mid zero zero zero zero zero zero qmid qbmid vload 0 slicer
xslicehigh sliceri sliceri high zero zero zero zero zero zero qhigh qbhigh vload 0 slicer
xphaselow plow low vload 0 sg13g2_buf_2
xphasemid pmid mid vload 0 sg13g2_buf_2
xphasehigh phigh high vload 0 sg13g2_buf_2
cplow plow 0 25f
cpmid pmid 0 25f
cphigh phigh 0 25f
cwlow low 0 30f
cwmid mid 0 30f
cwhigh high 0 30f

* reference copy into the divider
xrefdiv reference ref125 vload 0 refdiv
cwreference reference 0 30f
cwref125 ref125 0 30f

.control
set num_threads=1
tran 10p 60n

* nominal swing
meas tran mid_in_rise when v(midp)=v(midn) rise=1 td=40n
meas tran mid_in_fall when v(midp)=v(midn) fall=1 td=40n
meas tran mid_out_rise when v(mid)={vdd/2} rise=1 td=$&mid_in_rise
meas tran mid_out_fall when v(mid)={vdd/2} fall=1 td=$&mid_in_fall
meas tran mid_out_next when v(mid)={vdd/2} rise=2 td=$&mid_in_rise
meas tran mid_10 when v(mid)={0.1*vdd} rise=1 td=$&mid_in_rise
meas tran mid_90 when v(mid)={0.9*vdd} rise=1 td=$&mid_in_rise
meas tran mid_90f when v(mid)={0.9*vdd} fall=1 td=$&mid_in_fall
meas tran mid_10f when v(mid)={0.1*vdd} fall=1 td=$&mid_in_fall
meas tran mid_supply avg i(vmid) from=40n to=48n

* low and high swing
meas tran low_in_rise when v(lowp)=v(lown) rise=1 td=40n
meas tran low_in_fall when v(lowp)=v(lown) fall=1 td=40n
meas tran low_out_rise when v(low)={vdd/2} rise=1 td=$&low_in_rise
meas tran low_out_fall when v(low)={vdd/2} fall=1 td=$&low_in_fall
meas tran low_out_next when v(low)={vdd/2} rise=2 td=$&low_in_rise
meas tran high_in_rise when v(highp)=v(highn) rise=1 td=40n
meas tran high_in_fall when v(highp)=v(highn) fall=1 td=40n
meas tran high_out_rise when v(high)={vdd/2} rise=1 td=$&high_in_rise
meas tran high_out_fall when v(high)={vdd/2} fall=1 td=$&high_in_fall
meas tran high_out_next when v(high)={vdd/2} rise=2 td=$&high_in_rise

* divider
meas tran ref_first when v(ref125)={vdd/2} rise=1 td=40n
meas tran ref_fall when v(ref125)={vdd/2} fall=1 td=$&ref_first
meas tran ref_next when v(ref125)={vdd/2} rise=2 td=40n
let ref_period = 1e9*(ref_next - ref_first)
let ref_duty = 100*(ref_fall - ref_first)/(ref_next - ref_first)

let duty_mid = 100*(mid_out_fall - mid_out_rise)/(mid_out_next - mid_out_rise)
let duty_low = 100*(low_out_fall - low_out_rise)/(low_out_next - low_out_rise)
let duty_high = 100*(high_out_fall - high_out_rise)/(high_out_next - high_out_rise)
let delay_rise = 1e12*(mid_out_rise - mid_in_rise)
let delay_fall = 1e12*(mid_out_fall - mid_in_fall)
let delay_low = 1e12*(low_out_rise - low_in_rise)
let delay_high = 1e12*(high_out_rise - high_in_rise)
let rise = 1e12*(mid_90 - mid_10)
let fall = 1e12*(mid_10f - mid_90f)
let error_mid = abs(duty_mid - 50)
let error_low = abs(duty_low - 50)
let error_high = abs(duty_high - 50)
compose errors values $&error_mid $&error_low $&error_high
let duty_error = vecmax(errors)
let current = -1e6*mid_supply
let delay_swing = abs(delay_low - delay_high)
echo "cml2cmos_duty_pct = $&duty_mid"
echo "cml2cmos_duty_low_swing_pct = $&duty_low"
echo "cml2cmos_duty_high_swing_pct = $&duty_high"
echo "cml2cmos_duty_error_pct = $&duty_error"
echo "cml2cmos_delay_rise_ps = $&delay_rise"
echo "cml2cmos_delay_fall_ps = $&delay_fall"
echo "cml2cmos_delay_swing_ps = $&delay_swing"
echo "cml2cmos_rise_ps = $&rise"
echo "cml2cmos_fall_ps = $&fall"
echo "cml2cmos_current_ua = $&current"
echo "refdiv_period_ns = $&ref_period"
echo "refdiv_duty_pct = $&ref_duty"
.endc
.end
