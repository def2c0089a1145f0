calsteer: data left at the slicer inputs with cal asserted while prbs7 arrives at the pads

* supplies
vfront vdd 0 {vdd}
vslicers vddslicers 0 {vdd}
vreference vddref 0 {vdd}
vcal cal 0 0
vclock clock 0 0
vtrim trim 0 0

* transmitter, 50 ohm a side, 60 ps edges; the control block writes prbs7 into the pwl
vtxp txp 0 pwl(0 0 1n 0) ac 0.5
vtxn txn 0 pwl(0 0 1n 0) ac 0.5 180
rtxp txp boardp 50
rtxn txn boardn 50
ccouplep boardp rxp 100n
ccouplen boardn rxn 100n

* wire estimates, pad to term
cwirepadp rxp 0 20f
cwirepadn rxn 0 20f

xterm rxp rxn inp inn vdd 0 term
iref vddref reference 50u
xbias reference ictle1 ictle2 irep idac vdd 0 bias
xreplicadiode irep irep 0 0 sg13_lv_nmos w=6u l=0.5u
xdacdiode idac idac 0 0 sg13_lv_nmos w=6u l=0.5u

xctle1 inp inn midp midn ictle1 source1p source1n tail1p tail1n vdd 0 ctle
xcalsteer cal midp midn source1p source1n tail1p tail1n vdd 0 calsteer
xctle2 midp midn outp outn ictle2 source2p source2n source2p source2n vdd 0 ctle

* wire estimate, ctle1 to ctle2
cwiremidp midp 0 15f
cwiremidn midn 0 15f

* One slicer with its clock held low, and the other seven as its input capacitance,
* which the control block measures first. Eight real slicers cost 25x the run time.
vslicerp outp slicerinp 0
vslicern outn slicerinn 0
xslicer slicerinp slicerinn clock trim trim trim trim trim trim q qb vddslicers 0 slicer
cslicersp outp 0 1f
cslicersn outn 0 1f

* wire estimate, ctle2 to the slicers
cwireoutp outp 0 30f
cwireoutn outn 0 30f

.control
set num_threads=1

* input capacitance of the real slicer, a side, under differential drive at 1 GHz
ac lin 1 1e9 1e9
let slicer_cap = imag(i(vslicerp) / v(slicerinp)) / (2 * pi * 1e9)
let slicer_input_cap_ff = 1e15 * slicer_cap
let others = 7 * slicer_cap
echo "slicer_input_cap_ff = $&slicer_input_cap_ff"
alter cslicersp = $&others
alter cslicersn = $&others

* vectors made in the const plot stay visible after each analysis
setplot const

* prbs7 (x^7 + x^6 + 1), 0.4 V a side open circuit, so 800 mVppd at the pads
let settle = 20
let nbits = settle + 127
let ui = 500p
let edge = 60p
let register = vector(7) * 0 + 1
let positive = vector(4 * nbits + 2)
let negative = vector(4 * nbits + 2)
let k = 0

* start from no data, so the coupling capacitors charge to the common mode alone
let positive[0] = 0
let positive[1] = 0
let negative[0] = 0
let negative[1] = 0
while k < nbits
  let bit = (register[6] + register[5]) % 2
  let j = 6
  while j > 0
    let register[j] = register[j - 1]
    let j = j - 1
  end
  let register[0] = bit
  let level = 0.4 * (2 * bit - 1)
  let positive[4 * k + 2] = k * ui + edge
  let positive[4 * k + 3] = level
  let positive[4 * k + 4] = (k + 1) * ui
  let positive[4 * k + 5] = level
  let negative[4 * k + 2] = k * ui + edge
  let negative[4 * k + 3] = -level
  let negative[4 * k + 4] = (k + 1) * ui
  let negative[4 * k + 5] = -level
  let k = k + 1
end
alter @vtxp[pwl] = positive
alter @vtxn[pwl] = negative
let start = settle * ui
let stop = nbits * ui

* normal operation
tran 5p $&stop
let normal_data = v(outp) - v(outn)
meas tran normal_pp pp normal_data from=$&start to=$&stop
meas tran normal_outp avg v(outp) from=$&start to=$&stop
meas tran normal_outn avg v(outn) from=$&start to=$&stop
meas tran normal_midp avg v(midp) from=$&start to=$&stop
meas tran normal_midn avg v(midn) from=$&start to=$&stop
let normal_mvpp = 1e3 * normal_pp
let normal_out = (normal_outp + normal_outn) / 2
let normal_mid = (normal_midp + normal_midn) / 2
set normal_mvpp = "$&normal_mvpp"
set normal_out = "$&normal_out"
set normal_mid = "$&normal_mid"

* cal asserted
let high = v(vdd)[0]
alter vcal dc = $&high
tran 5p $&stop
let cal_data = v(outp) - v(outn)
meas tran cal_pp pp cal_data from=$&start to=$&stop
meas tran cal_outp avg v(outp) from=$&start to=$&stop
meas tran cal_outn avg v(outn) from=$&start to=$&stop
meas tran cal_midp avg v(midp) from=$&start to=$&stop
meas tran cal_midn avg v(midn) from=$&start to=$&stop

* the normal run's measures stay in its own plot, so they are carried over as variables
let data_normal_mvpp = $normal_mvpp
let data_left_mvpp = 1e3 * cal_pp
let data_rejection_db = 20 * log10(data_normal_mvpp / data_left_mvpp)
let out_cm_normal_v = $normal_out
let out_cm_cal_v = (cal_outp + cal_outn) / 2
let out_cm_shift_mv = 1e3 * abs(out_cm_cal_v - out_cm_normal_v)
let ctle1_cm_shift_mv = 1e3 * abs((cal_midp + cal_midn) / 2 - $normal_mid)
echo "data_normal_mvpp = $&data_normal_mvpp"
echo "data_left_mvpp = $&data_left_mvpp"
echo "data_rejection_db = $&data_rejection_db"
echo "out_cm_normal_v = $&out_cm_normal_v"
echo "out_cm_cal_v = $&out_cm_cal_v"
echo "out_cm_shift_mv = $&out_cm_shift_mv"
echo "ctle1_cm_shift_mv = $&ctle1_cm_shift_mv"
.endc
.end
