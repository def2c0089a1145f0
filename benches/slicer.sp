eight slicers, offset before and after the calibration search
.param vcm=0.85
.csparam vddc={vdd}
.csparam vcmc={vcm}

* supplies
vslicer vslicer 0 {vdd}
vlogic vlogic 0 {vdd}

* clock source
vclock clocksource 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
rclock clocksource clockin 50

* Each slicer has its own two-inverter clock buffer, inputs through 50 ohm a side,
* and its retimer on q. The 10 fF on each input and 5 fF on q and qb are wire estimates.

* slicer 0
xclockbuf0a clockb0 clockin vlogic 0 sg13g2_inv_4
xclockbuf0b clock0 clockb0 vlogic 0 sg13g2_inv_4
vinps0 inpsource0 0 dc {vcm}
vinns0 innsource0 0 dc {vcm}
rinp0 inpsource0 inp0 50
rinn0 innsource0 inn0 50
cwireinp0 inp0 0 10f
cwireinn0 inn0 0 10f
vbit0s0 trim0s0 0 dc 0
vbit1s0 trim1s0 0 dc 0
vbit2s0 trim2s0 0 dc 0
vbit3s0 trim3s0 0 dc 0
vbit4s0 trim4s0 0 dc 0
vbit5s0 trim5s0 0 dc 0
xslicer0 inp0 inn0 clock0 trim0s0 trim1s0 trim2s0 trim3s0 trim4s0 trim5s0 q0 qb0 vslicer 0 slicer
xretime0 retimed0 clockb0 q0 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq0 q0 0 5f
cwireqb0 qb0 0 5f

* slicer 1
xclockbuf1a clockb1 clockin vlogic 0 sg13g2_inv_4
xclockbuf1b clock1 clockb1 vlogic 0 sg13g2_inv_4
vinps1 inpsource1 0 dc {vcm}
vinns1 innsource1 0 dc {vcm}
rinp1 inpsource1 inp1 50
rinn1 innsource1 inn1 50
cwireinp1 inp1 0 10f
cwireinn1 inn1 0 10f
vbit0s1 trim0s1 0 dc 0
vbit1s1 trim1s1 0 dc 0
vbit2s1 trim2s1 0 dc 0
vbit3s1 trim3s1 0 dc 0
vbit4s1 trim4s1 0 dc 0
vbit5s1 trim5s1 0 dc 0
xslicer1 inp1 inn1 clock1 trim0s1 trim1s1 trim2s1 trim3s1 trim4s1 trim5s1 q1 qb1 vslicer 0 slicer
xretime1 retimed1 clockb1 q1 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq1 q1 0 5f
cwireqb1 qb1 0 5f

* slicer 2
xclockbuf2a clockb2 clockin vlogic 0 sg13g2_inv_4
xclockbuf2b clock2 clockb2 vlogic 0 sg13g2_inv_4
vinps2 inpsource2 0 dc {vcm}
vinns2 innsource2 0 dc {vcm}
rinp2 inpsource2 inp2 50
rinn2 innsource2 inn2 50
cwireinp2 inp2 0 10f
cwireinn2 inn2 0 10f
vbit0s2 trim0s2 0 dc 0
vbit1s2 trim1s2 0 dc 0
vbit2s2 trim2s2 0 dc 0
vbit3s2 trim3s2 0 dc 0
vbit4s2 trim4s2 0 dc 0
vbit5s2 trim5s2 0 dc 0
xslicer2 inp2 inn2 clock2 trim0s2 trim1s2 trim2s2 trim3s2 trim4s2 trim5s2 q2 qb2 vslicer 0 slicer
xretime2 retimed2 clockb2 q2 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq2 q2 0 5f
cwireqb2 qb2 0 5f

* slicer 3
xclockbuf3a clockb3 clockin vlogic 0 sg13g2_inv_4
xclockbuf3b clock3 clockb3 vlogic 0 sg13g2_inv_4
vinps3 inpsource3 0 dc {vcm}
vinns3 innsource3 0 dc {vcm}
rinp3 inpsource3 inp3 50
rinn3 innsource3 inn3 50
cwireinp3 inp3 0 10f
cwireinn3 inn3 0 10f
vbit0s3 trim0s3 0 dc 0
vbit1s3 trim1s3 0 dc 0
vbit2s3 trim2s3 0 dc 0
vbit3s3 trim3s3 0 dc 0
vbit4s3 trim4s3 0 dc 0
vbit5s3 trim5s3 0 dc 0
xslicer3 inp3 inn3 clock3 trim0s3 trim1s3 trim2s3 trim3s3 trim4s3 trim5s3 q3 qb3 vslicer 0 slicer
xretime3 retimed3 clockb3 q3 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq3 q3 0 5f
cwireqb3 qb3 0 5f

* slicer 4
xclockbuf4a clockb4 clockin vlogic 0 sg13g2_inv_4
xclockbuf4b clock4 clockb4 vlogic 0 sg13g2_inv_4
vinps4 inpsource4 0 dc {vcm}
vinns4 innsource4 0 dc {vcm}
rinp4 inpsource4 inp4 50
rinn4 innsource4 inn4 50
cwireinp4 inp4 0 10f
cwireinn4 inn4 0 10f
vbit0s4 trim0s4 0 dc 0
vbit1s4 trim1s4 0 dc 0
vbit2s4 trim2s4 0 dc 0
vbit3s4 trim3s4 0 dc 0
vbit4s4 trim4s4 0 dc 0
vbit5s4 trim5s4 0 dc 0
xslicer4 inp4 inn4 clock4 trim0s4 trim1s4 trim2s4 trim3s4 trim4s4 trim5s4 q4 qb4 vslicer 0 slicer
xretime4 retimed4 clockb4 q4 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq4 q4 0 5f
cwireqb4 qb4 0 5f

* slicer 5
xclockbuf5a clockb5 clockin vlogic 0 sg13g2_inv_4
xclockbuf5b clock5 clockb5 vlogic 0 sg13g2_inv_4
vinps5 inpsource5 0 dc {vcm}
vinns5 innsource5 0 dc {vcm}
rinp5 inpsource5 inp5 50
rinn5 innsource5 inn5 50
cwireinp5 inp5 0 10f
cwireinn5 inn5 0 10f
vbit0s5 trim0s5 0 dc 0
vbit1s5 trim1s5 0 dc 0
vbit2s5 trim2s5 0 dc 0
vbit3s5 trim3s5 0 dc 0
vbit4s5 trim4s5 0 dc 0
vbit5s5 trim5s5 0 dc 0
xslicer5 inp5 inn5 clock5 trim0s5 trim1s5 trim2s5 trim3s5 trim4s5 trim5s5 q5 qb5 vslicer 0 slicer
xretime5 retimed5 clockb5 q5 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq5 q5 0 5f
cwireqb5 qb5 0 5f

* slicer 6
xclockbuf6a clockb6 clockin vlogic 0 sg13g2_inv_4
xclockbuf6b clock6 clockb6 vlogic 0 sg13g2_inv_4
vinps6 inpsource6 0 dc {vcm}
vinns6 innsource6 0 dc {vcm}
rinp6 inpsource6 inp6 50
rinn6 innsource6 inn6 50
cwireinp6 inp6 0 10f
cwireinn6 inn6 0 10f
vbit0s6 trim0s6 0 dc 0
vbit1s6 trim1s6 0 dc 0
vbit2s6 trim2s6 0 dc 0
vbit3s6 trim3s6 0 dc 0
vbit4s6 trim4s6 0 dc 0
vbit5s6 trim5s6 0 dc 0
xslicer6 inp6 inn6 clock6 trim0s6 trim1s6 trim2s6 trim3s6 trim4s6 trim5s6 q6 qb6 vslicer 0 slicer
xretime6 retimed6 clockb6 q6 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq6 q6 0 5f
cwireqb6 qb6 0 5f

* slicer 7
xclockbuf7a clockb7 clockin vlogic 0 sg13g2_inv_4
xclockbuf7b clock7 clockb7 vlogic 0 sg13g2_inv_4
vinps7 inpsource7 0 dc {vcm}
vinns7 innsource7 0 dc {vcm}
rinp7 inpsource7 inp7 50
rinn7 innsource7 inn7 50
cwireinp7 inp7 0 10f
cwireinn7 inn7 0 10f
vbit0s7 trim0s7 0 dc 0
vbit1s7 trim1s7 0 dc 0
vbit2s7 trim2s7 0 dc 0
vbit3s7 trim3s7 0 dc 0
vbit4s7 trim4s7 0 dc 0
vbit5s7 trim5s7 0 dc 0
xslicer7 inp7 inn7 clock7 trim0s7 trim1s7 trim2s7 trim3s7 trim4s7 trim5s7 q7 qb7 vslicer 0 slicer
xretime7 retimed7 clockb7 q7 vlogic vlogic 0 sg13g2_dfrbpq_1
cwireq7 q7 0 5f
cwireqb7 qb7 0 5f

.control
set num_threads=1
save v(retimed0) v(retimed1) v(retimed2) v(retimed3) v(retimed4) v(retimed5) v(retimed6) v(retimed7)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
setplot const
let count = 8
let half = vddc/2
let trims = vector(count)*0
let votes = vector(count)*0
let first = vector(count)*0
let negative = vector(count)*0
let magnitude = vector(count)*0
let trial = vector(count)*0
let low = vector(count)*0
let high = vector(count)*0
let middle = vector(count)*0
let untrimmed = vector(count)*0
let trimmed = vector(count)*0
let k = 0
let t = 0
let bits = 0
let level = 0
let bit = 0
let weight = 0
let pass = 0
let iteration = 0
let decision = 0
let share = 0
let value = 0
let window = 0

* Calibration search, inputs at the common mode. The retimed output averaged over exactly
* 32 clock periods is above half supply when most of the 32 decisions were 1, that is when
* the threshold sits below zero and the trim must move it up. The sign comes from the vote
* at code 0, and each magnitude bit from 16 down is kept while the vote still agrees.
* The step is held to 25 ps because at 50 ps and above the integration error turned votes
* with half a millivolt of overdrive.
let bit = 5
while bit ge 0
  if bit eq 5
    let trims = vector(count)*0
  else
    let weight = 2^bit
    let trial = magnitude + weight
    let trims = trial*(1 - 2*negative)
  end

  let k = 0
  while k lt count
    let t = trims[k]
    let bits = abs(t)
    let level = vddc*(bits - 2*floor(bits/2))
    alter vbit0s$&k dc = level
    let level = vddc*(floor(bits/2) - 2*floor(bits/4))
    alter vbit1s$&k dc = level
    let level = vddc*(floor(bits/4) - 2*floor(bits/8))
    alter vbit2s$&k dc = level
    let level = vddc*(floor(bits/8) - 2*floor(bits/16))
    alter vbit3s$&k dc = level
    let level = vddc*floor(bits/16)
    alter vbit4s$&k dc = level
    let level = vddc*(t lt 0)
    alter vbit5s$&k dc = level
    let k = k + 1
  end

  tran 25p 66n
  let inwindow = (time ge 1.8e-9)*(time le 65.8e-9)
  let last = length(time) - 1
  let k = 0
  while k lt count
    let share = integ(v(retimed$&k)*inwindow)
    let votes[k] = share[last]/64e-9 gt half
    let k = k + 1
  end
  destroy all

  if bit eq 5
    let first = votes
    let negative = 1 - first
  else
    let magnitude = magnitude + weight*(votes eq first)
  end
  let bit = bit - 1
end
let trims = magnitude*(1 - 2*negative)

* Offset of each slicer, before and after trim, is the differential dc input at which
* its first decision after power-up turns from 0 to 1. All eight are searched together
* by halving a window, +-64 mV ten times before trim (0.13 mV) and +-16 mV eleven times
* after it (16 uV). A result at the edge of its window stops the run.
let pass = 0
while pass lt 2
  let k = 0
  while k lt count
    let t = trims[k]*pass
    let bits = abs(t)
    let level = vddc*(bits - 2*floor(bits/2))
    alter vbit0s$&k dc = level
    let level = vddc*(floor(bits/2) - 2*floor(bits/4))
    alter vbit1s$&k dc = level
    let level = vddc*(floor(bits/4) - 2*floor(bits/8))
    alter vbit2s$&k dc = level
    let level = vddc*(floor(bits/8) - 2*floor(bits/16))
    alter vbit3s$&k dc = level
    let level = vddc*floor(bits/16)
    alter vbit4s$&k dc = level
    let level = vddc*(t lt 0)
    alter vbit5s$&k dc = level
    let k = k + 1
  end

  let window = 0.064 - 0.048*pass
  let low = vector(count)*0 - window
  let high = vector(count)*0 + window
  let iteration = 0
  while iteration lt 10 + pass
    let middle = (low + high)/2
    let k = 0
    while k lt count
      let level = vcmc + middle[k]/2
      alter vinps$&k dc = level
      let level = vcmc - middle[k]/2
      alter vinns$&k dc = level
      let k = k + 1
    end
    tran 10p 1.6n
    let k = 0
    while k lt count
      let decision = v(q$&k)[length(time) - 1]
      if decision gt half
        let high[k] = middle[k]
      else
        let low[k] = middle[k]
      end
      let k = k + 1
    end
    destroy all
    let iteration = iteration + 1
  end
  if vecmax(abs(low + high)/2) gt window*0.99
    echo "error: an offset lies outside the search window"
    quit 1
  end
  if pass eq 0
    let untrimmed = (low + high)/2
  else
    let trimmed = (low + high)/2
  end
  let pass = pass + 1
end

let k = 0
while k lt count
  let t = trims[k]
  let level = untrimmed[k]*1000
  let value = trimmed[k]*1000
  echo "slicer $&k: trim $&t, offset $&level mV before trim, $&value mV after"
  let k = k + 1
end
let value = vecmax(abs(untrimmed))*1000
echo "offset_untrimmed_mv = $&value"
let value = vecmax(abs(trimmed))*1000
echo "offset_trimmed_mv = $&value"
let value = vecmax(abs(trims))
echo "trim_largest = $&value"
let value = mean(abs(trims) eq 31)*count
echo "trim_at_limit = $&value"
.endc
.end
