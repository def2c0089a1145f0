slicer_trim: slicer threshold against trim, clock to q and supply current
.include $ROOT/spice/frontend.sp
.csparam vddc={vdd}

* supplies, the slicer on its own source
vslicer vslicer 0 {vdd}
vlogic vlogic 0 {vdd}
vfront vfront 0 {vdd}

* The slicers' input common mode is CTLE2's output at the corner, which the front end's
* operating point gives, so every corner and crossed corner is measured at its own level
* (0.889 V at ss to 1.020 V at ff). The front end's outputs only set that level, and a
* 50 ohm source drives the slicer inputs. With PRBS7 arriving, the frontend_eye bench read
* a common mode within 2 mV of the operating point at the three corners and the crossed ones.
vcal cal 0 0
iref vfront reference 50u
xbias reference ictle1 ictle2 irep idac vfront 0 bias
xreplicadiode irep irep 0 0 sg13_lv_nmos w=6u l=0.5u
xdacdiode idac idac 0 0 sg13_lv_nmos w=6u l=0.5u
xfront rxp rxn sinp sinn cal ictle1 ictle2 vfront 0 frontend

* clock from 50 ohm through two inverters
vclock clocksource 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
rclock clocksource clockin 50
* sized as the kit's inv_4, about 3x the slicer's 16 fF of clock load
xclockbufan clockb clockin 0 0 sg13_lv_nmos w=1u l=0.13u
xclockbufap clockb clockin vlogic vlogic sg13_lv_pmos w=1.5u l=0.13u
xclockbufbn clock clockb 0 0 sg13_lv_nmos w=3u l=0.13u
xclockbufbp clock clockb vlogic vlogic sg13_lv_pmos w=4.5u l=0.13u
vclockmeter clock clockpin dc 0

* inputs, 50 ohm a side and 10 fF of wire
vinp dcp 0 dc 0.9 ac 1
vinn dcn 0 dc 0.9
vstepp stepp dcp pulse(0 0 1.7n 60p 60p 100n 200n)
vstepn stepn dcn pulse(0 0 1.7n 60p 60p 100n 200n)
rinp stepp inp 50
rinn stepn inn 50
cwireinp inp 0 10f
cwireinn inn 0 10f
vinpmeter inp inppin dc 0

* trim, static cmos levels
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

xdut inppin inn clockpin trim0 trim1 trim2 trim3 trim4 trim5 q qb vslicer 0 slicer

* retimer on q, half a cycle later, and 10 fF of wire as in the lane
xretime q clockb retimed vlogic 0 flop
cwireq q 0 10f

.control
set num_threads=1
op
let common = (v(sinp) + v(sinn))/2
set common = "$&common"
destroy all
setplot const
let vcm = $common
let value = vcm
echo "input_cm_v = $&value"

* The threshold is the differential dc input at which q changes. Each try presets q
* with 150 mV of the other sign in the first cycle, applies the trial input in the
* second and reads q after it, so hysteresis shows as a difference between the two
* preset signs. The window of +-130 mV is halved 14 times (16 uV).

* jobs: the sweep, then code 0 preset high
compose codes values (-31) (-24) (-16) (-15) (-8) (-7) (-4) (-2) (-1) 0 1 2 4 7 8 15 16 24 31
compose jobcodes values (-31) (-24) (-16) (-15) (-8) (-7) (-4) (-2) (-1) 0 1 2 4 7 8 15 16 24 31 0
compose jobhigh values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
let count = length(codes)
let jobs = length(jobcodes)
let results = jobcodes*0
let thresholds = codes*0
let index = 0
let code = 0
let magnitude = 0
let level = 0
let low = 0
let high = 0
let middle = 0
let iteration = 0
let decision = 0
let threshold = 0

while index lt jobs
  let code = jobcodes[index]

  let magnitude = abs(code)
  let level = vddc*(magnitude - 2*floor(magnitude/2))
  alter vtrim0 dc = level
  let level = vddc*(floor(magnitude/2) - 2*floor(magnitude/4))
  alter vtrim1 dc = level
  let level = vddc*(floor(magnitude/4) - 2*floor(magnitude/8))
  alter vtrim2 dc = level
  let level = vddc*(floor(magnitude/8) - 2*floor(magnitude/16))
  alter vtrim3 dc = level
  let level = vddc*floor(magnitude/16)
  alter vtrim4 dc = level
  let level = vddc*(code lt 0)
  alter vtrim5 dc = level

  if jobhigh[index] eq 1
    alter @vstepp[pulse] = [ 0.075 0 1.7n 60p 60p 100n 200n ]
    alter @vstepn[pulse] = [ -0.075 0 1.7n 60p 60p 100n 200n ]
  else
    alter @vstepp[pulse] = [ -0.075 0 1.7n 60p 60p 100n 200n ]
    alter @vstepn[pulse] = [ 0.075 0 1.7n 60p 60p 100n 200n ]
  end

  let low = -0.13
  let high = 0.13
  let iteration = 0
  while iteration lt 14
    let middle = (low + high)/2
    let level = vcm + middle/2
    alter vinp dc = level
    let level = vcm - middle/2
    alter vinn dc = level
    tran 10p 3.6n
    let decision = v(q)[length(time) - 1]
    if decision gt vddc/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let iteration = iteration + 1
  end
  let threshold = (low + high)/2
  if abs(threshold) gt 0.125
    echo "error: threshold at code $&code outside the search window"
    quit 1
  end
  let results[index] = threshold
  let index = index + 1
end

* figures of the trim sweep
let index = 0
while index lt count
  let thresholds[index] = results[index]
  let index = index + 1
end
let zero = 9
let threshold0 = (thresholds[zero] + results[count])/2
let hysteresis = thresholds[zero] - results[count]
let step = (thresholds[count - 1] - thresholds[0])/62
let rangepos = thresholds[count - 1] - thresholds[zero]
let rangeneg = thresholds[zero] - thresholds[0]
let increments = thresholds*0
let index = 0
while index lt count - 1
  let increments[index] = (thresholds[index + 1] - thresholds[index])/(codes[index + 1] - codes[index])
  let index = index + 1
end
let increments[count - 1] = increments[count - 2]
let stepmin = vecmin(increments)
let stepmax = vecmax(increments)
let monotonic = stepmin gt 0

let index = 0
while index lt count
  let code = codes[index]
  let level = thresholds[index]*1000
  echo "threshold at t = $&code: $&level mV"
  let index = index + 1
end
let value = threshold0*1000
echo "threshold_t0_mv = $&value"
let value = hysteresis*1000
echo "hysteresis_mv = $&value"
let value = step*1000
echo "step_mv = $&value"
let value = rangepos*1000
echo "range_pos_mv = $&value"
let value = rangeneg*1000
echo "range_neg_mv = $&value"
let value = stepmin*1000
echo "step_min_mv = $&value"
let value = stepmax*1000
echo "step_max_mv = $&value"
echo "monotonic = $&monotonic"

* Clock to q and the latch decision with 5 mV either side of the trim-0 threshold, q
* toggling every cycle. The decision is the latch nodes half a supply apart.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
alter @vstepp[pulse] = [ 0.0025 -0.0025 2n 60p 60p 1.94n 4n ]
alter @vstepn[pulse] = [ -0.0025 0.0025 2n 60p 60p 1.94n 4n ]
let half = vddc/2
let level = vcm + threshold0/2
alter vinp dc = level
let level = vcm - threshold0/2
alter vinn dc = level
tran 5p 9n
let split = v(xdut.latn) - v(xdut.latp)
let splitneg = -split
meas tran delay_q_rise trig v(clockpin) val=half rise=1 td=4n targ v(q) val=half rise=1 td=4n
meas tran delay_q_fall trig v(clockpin) val=half rise=1 td=6n targ v(q) val=half fall=1 td=6n
meas tran delay_split_one trig v(clockpin) val=half rise=1 td=4n targ split val=half rise=1 td=4n
meas tran delay_split_zero trig v(clockpin) val=half rise=1 td=6n targ splitneg val=half rise=1 td=6n
meas tran current_slicer avg i(vslicer) from=4.5n to=8.5n
meas tran charge_clock_rise integ i(vclockmeter) from=4.2n to=5.2n
let value = max(delay_q_rise, delay_q_fall)*1e12
echo "clock_to_q_5mv_ps = $&value"
let value = max(delay_split_one, delay_split_zero)*1e12
echo "decision_5mv_ps = $&value"
let value = -current_slicer*1e6
echo "supply_current_ua = $&value"
let value = charge_clock_rise/vddc*1e15
echo "clock_capacitance_ff = $&value"
destroy all

* input capacitance a side at 1 GHz, clock held low (precharge) and high (decided)
let level = vcm + threshold0/2
alter vinp dc = level
let level = vcm - threshold0/2
alter vinn dc = level
alter @vstepp[pulse] = [ 0.01 0.01 0 60p 60p 100n 200n ]
alter @vstepn[pulse] = [ -0.01 -0.01 0 60p 60p 100n 200n ]
alter @vclock[pulse] = [ 0 0 0.5n 60p 60p 0.94n 2n ]
ac lin 1 1g 1g
let value = imag(i(vinpmeter)/v(inppin))/(2*pi*1e9)*1e15
echo "input_capacitance_precharge_ff = $&value"
destroy all
alter @vclock[pulse] = [ $&vddc $&vddc 0.5n 60p 60p 0.94n 2n ]
ac lin 1 1g 1g
let value = imag(i(vinpmeter)/v(inppin))/(2*pi*1e9)*1e15
echo "input_capacitance_evaluate_ff = $&value"
.endc
.end
