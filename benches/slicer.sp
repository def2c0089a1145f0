slicer: offset before and after the calibration search, one slicer a mismatch sample
* CTLE2's output common mode at tt (frontend_eye bench), where the mismatch samples run
.param vcm=0.956
.csparam vddc={vdd}
.csparam vcmc={vcm}

* supplies
vslicer vslicer 0 {vdd}
vlogic vlogic 0 {vdd}

* clock from 50 ohm through two inverters
vclock clocksource 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
rclock clocksource clockin 50
* sized as the kit's inv_4, about 3x the slicer's 16 fF of clock load
xclockbufan clockb clockin 0 0 sg13_lv_nmos w=1u l=0.13u
xclockbufap clockb clockin vlogic vlogic sg13_lv_pmos w=1.5u l=0.13u
xclockbufbn clock clockb 0 0 sg13_lv_nmos w=3u l=0.13u
xclockbufbp clock clockb vlogic vlogic sg13_lv_pmos w=4.5u l=0.13u

* inputs, 50 ohm a side and 10 fF of wire
vinp inpsource 0 dc {vcm}
vinn innsource 0 dc {vcm}
rinp inpsource inp 50
rinn innsource inn 50
cwireinp inp 0 10f
cwireinn inn 0 10f

* trim, static cmos levels
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

xdut inp inn clock trim0 trim1 trim2 trim3 trim4 trim5 q qb vslicer 0 slicer

* retimer on q, half a cycle later, and 10 fF of wire as in the lane
xretime q clockb retimed vlogic 0 flop
cwireq q 0 10f

.control
set num_threads=1
save v(q) v(retimed)
setplot const
let half = vddc/2
let trim = 0
let negative = 0
let magnitude = 0
let weight = 0
let bit = 0
let first = 0
let vote = 0
let low = 0
let high = 0
let middle = 0
let window = 0
let iteration = 0
let pass = 0
let level = 0
let value = 0
let untrimmed = 0
let trimmed = 0

* Offset is the differential dc input at which the first decision after power-up turns
* from 0 to 1, found by halving a window: +-80 mV twelve times (39 uV) before trim, and
* +-160 mV fourteen times (20 uV) after it, so that a trim that moved the wrong way is
* still measured. A result at the edge of its window stops the run.
let pass = 0
while pass lt 2
  let window = 0.08 + 0.08*pass
  let low = -window
  let high = window
  let iteration = 0
  while iteration lt 12 + 2*pass
    let middle = (low + high)/2
    let level = vcmc + middle/2
    alter vinp dc = level
    let level = vcmc - middle/2
    alter vinn dc = level
    tran 10p 1.6n
    if v(q)[length(time) - 1] gt half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let iteration = iteration + 1
  end
  if abs(low + high)/2 gt window*0.99
    echo "error: the offset lies outside the search window"
    quit 1
  end

  if pass eq 0
    let untrimmed = (low + high)/2
    let level = vcmc
    alter vinp dc = level
    alter vinn dc = level

* Calibration search with both inputs at the common mode, as offset_cal runs it. A
* retimed 1 means the threshold sits below zero, so the trim must move it up. The sign
* comes from the vote at code 0, and each magnitude bit from 16 down is kept while the
* vote still agrees. offset_cal votes on 32 decisions, but in a noiseless transient
* every decision at one code is the same, so each vote here is one decision.
    let bit = 5
    while bit ge 0
      if bit lt 5
        let weight = 2^bit
        let trim = (magnitude + weight)*(1 - 2*negative)
      end
      let level = abs(trim)
      let value = vddc*(level - 2*floor(level/2))
      alter vtrim0 dc = value
      let value = vddc*(floor(level/2) - 2*floor(level/4))
      alter vtrim1 dc = value
      let value = vddc*(floor(level/4) - 2*floor(level/8))
      alter vtrim2 dc = value
      let value = vddc*(floor(level/8) - 2*floor(level/16))
      alter vtrim3 dc = value
      let value = vddc*(floor(level/16))
      alter vtrim4 dc = value
      let value = vddc*(trim lt 0)
      alter vtrim5 dc = value
      tran 10p 2.4n
      let vote = v(retimed)[length(time) - 1] gt half
      destroy all
      if bit eq 5
        let first = vote
        let negative = 1 - first
      else
        let magnitude = magnitude + weight*(vote eq first)
      end
      let bit = bit - 1
    end

    let trim = magnitude*(1 - 2*negative)
    let level = abs(trim)
    let value = vddc*(level - 2*floor(level/2))
    alter vtrim0 dc = value
    let value = vddc*(floor(level/2) - 2*floor(level/4))
    alter vtrim1 dc = value
    let value = vddc*(floor(level/4) - 2*floor(level/8))
    alter vtrim2 dc = value
    let value = vddc*(floor(level/8) - 2*floor(level/16))
    alter vtrim3 dc = value
    let value = vddc*(floor(level/16))
    alter vtrim4 dc = value
    let value = vddc*(trim lt 0)
    alter vtrim5 dc = value
  else
    let trimmed = (low + high)/2
  end
  let pass = pass + 1
end

let value = untrimmed*1000
echo "offset before trim $&value mV"
let value = trimmed*1000
echo "offset after trim $&value mV"
let value = abs(untrimmed)*1000
echo "offset_untrimmed_mv = $&value"
let value = abs(trimmed)*1000
echo "offset_trimmed_mv = $&value"
echo "trim_code = $&trim"
let value = magnitude eq 31
echo "trim_at_limit = $&value"
.endc
.end
