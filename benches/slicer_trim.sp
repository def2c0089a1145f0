slicer threshold against trim, clock to q and supply current
.param vcm=0.85
.csparam vddc={vdd}

* supplies, the slicer on its own source
vslicer vslicer 0 {vdd}
vlogic vlogic 0 {vdd}

* clock through two kit inverters
vclock clocksource 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
rclock clocksource clockin 50
xclockbuf1 clockb clockin vlogic 0 sg13g2_inv_4
xclockbuf2 clock clockb vlogic 0 sg13g2_inv_4
vclockmeter clock clockpin dc 0

* inputs, 50 ohm a side and 10 fF of wire
vinp dcp 0 dc {vcm} ac 1
vinn dcn 0 dc {vcm}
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

* retimer loads and 5 fF of wire
xretimeq retimedq clockb q vlogic vlogic 0 sg13g2_dfrbpq_1
xretimeqb retimedqb clockb qb vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq q 0 5f
cwireqb qb 0 5f

.control
set num_threads=1
setplot const

* The threshold is the differential dc input at which q changes. Each try presets q
* with 150 mV of the other sign in the first cycle, applies the trial input in the
* second and reads q after it, so hysteresis shows as a difference between the two
* preset signs. The window of +-130 mV is halved 14 times (16 uV).

* jobs: the sweep at 0.85 V, code 0 preset high, then +-31 at 0.7 V and 1.0 V
compose codes values (-31) (-24) (-16) (-15) (-8) (-7) (-4) (-2) (-1) 0 1 2 4 7 8 15 16 24 31
compose jobcodes values (-31) (-24) (-16) (-15) (-8) (-7) (-4) (-2) (-1) 0 1 2 4 7 8 15 16 24 31 0 (-31) 31 (-31) 31
compose jobhigh values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0
compose jobvcm values 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.7 0.7 1.0 1.0
let count = length(codes)
let jobs = length(jobcodes)
let results = jobcodes*0
let thresholds = codes*0
let index = 0
let code = 0
let vcm = 0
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
  let vcm = jobvcm[index]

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

* the full span at the ends of the common-mode range, as half span and mean step
let value = (results[count + 2] - results[count + 1])/2*1000
echo "range_vcm07_mv = $&value"
let value = (results[count + 2] - results[count + 1])/62*1000
echo "step_vcm07_mv = $&value"
let value = (results[count + 4] - results[count + 3])/2*1000
echo "range_vcm10_mv = $&value"
let value = (results[count + 4] - results[count + 3])/62*1000
echo "step_vcm10_mv = $&value"

* Clock to q and the latch decision with 5 mV either side of the trim-0 threshold,
* q toggling every cycle, at 0.85 V, 0.7 V and 1.0 V common mode. The decision is the
* latch nodes half a supply apart.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
alter @vstepp[pulse] = [ 0.0025 -0.0025 2n 60p 60p 1.94n 4n ]
alter @vstepn[pulse] = [ -0.0025 0.0025 2n 60p 60p 1.94n 4n ]
compose delayvcm values 0.85 0.7 1.0
let half = vddc/2
let case = 0
while case lt 3
  let vcm = delayvcm[case]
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
  let clocktoq = delay_q_rise
  if delay_q_fall gt delay_q_rise
    let clocktoq = delay_q_fall
  end
  let decided = delay_split_one
  if delay_split_zero gt delay_split_one
    let decided = delay_split_zero
  end
  let value = clocktoq*1e12
  let level = decided*1e12
  if case eq 0
    echo "clock_to_q_5mv_ps = $&value"
    echo "decision_5mv_ps = $&level"
    meas tran current_slicer avg i(vslicer) from=4.5n to=8.5n
    meas tran charge_clock_rise integ i(vclockmeter) from=4.2n to=5.2n
    let value = -current_slicer*1e6
    echo "supply_current_ua = $&value"
    let value = charge_clock_rise/vddc*1e15
    echo "clock_capacitance_ff = $&value"
  end
  if case eq 1
    echo "clock_to_q_5mv_vcm07_ps = $&value"
    echo "decision_5mv_vcm07_ps = $&level"
  end
  if case eq 2
    echo "clock_to_q_5mv_vcm10_ps = $&value"
    echo "decision_5mv_vcm10_ps = $&level"
  end
  destroy all
  let case = case + 1
end

* input capacitance a side at 1 GHz, clock held low (precharge) and high (decided)
let level = 0.85 + threshold0/2
alter vinp dc = level
let level = 0.85 - threshold0/2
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
