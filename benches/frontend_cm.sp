frontend_cm: ctle1's input common mode against the transmitter's common mode
.include $ROOT/channel/channel.sp

* supplies
vfront vdd 0 {vdd}
vreference vddref 0 {vdd}
vcal cal 0 0

* transmitter, 50 ohm a side, 60 ps edges; the control block writes prbs7 into the pwl
vtxp txp 0 pwl(0 0 1n 0)
vtxn txn 0 pwl(0 0 1n 0)
rtxp txp vtxp 50
rtxn txn vtxn 50

* the channel, which ends in the board's ac coupling, with both aggressors quiet
xchannel vtxp vtxn rxp rxn ntxp ntxn ftxp ftxn channel
rnearp ntxp 0 50
rnearn ntxn 0 50
rfarp ftxp 0 50
rfarn ftxn 0 50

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

* ctle1's load: ctle2, 15 fF of wire a side and the slicer inputs as estimated capacitance
xctle2 midp midn outp outn ictle2 source2p source2n source2p source2n vdd 0 ctle
cwiremidp midp 0 15f
cwiremidn midn 0 15f
cloadp outp 0 62f
cloadn outn 0 62f

.control
set num_threads=1

* prbs7 (x^7 + x^6 + 1), 0.4 V a side open circuit, so 800 mVppd at the pads,
* around a common mode of 0 V and of 1.2 V
let settle = 20
let nbits = settle + 127
let ui = 500p
let edge = 60p
let register = vector(7) * 0 + 1
let positive0 = vector(4 * nbits + 2)
let negative0 = vector(4 * nbits + 2)
let positive12 = vector(4 * nbits + 2)
let negative12 = vector(4 * nbits + 2)
let k = 0

* start from no data, so the coupling capacitors charge to the common mode alone
let positive0[1] = 0
let negative0[1] = 0
let positive12[1] = 1.2
let negative12[1] = 1.2
while k < nbits
  let bit = (register[6] + register[5]) % 2
  let j = 6
  while j > 0
    let register[j] = register[j - 1]
    let j = j - 1
  end
  let register[0] = bit
  let level = 0.4 * (2 * bit - 1)
  let i = 0
  while i < 2
    let at = 4 * k + 2 * i + 2
    let instant = k * ui + edge + i * (ui - edge)
    let positive0[at] = instant
    let negative0[at] = instant
    let positive12[at] = instant
    let negative12[at] = instant
    let positive0[at + 1] = level
    let negative0[at + 1] = -level
    let positive12[at + 1] = 1.2 + level
    let negative12[at + 1] = 1.2 - level
    let i = i + 1
  end
  let k = k + 1
end
let start = settle * ui
let stop = nbits * ui

* transmitter common mode at 0 V
alter @vtxp[pwl] = positive0
alter @vtxn[pwl] = negative0
op
let cm0_op = (v(inp) + v(inn)) / 2
set cm0_op = "$&cm0_op"
tran 5p $&stop
meas tran cm0_inp avg v(inp) from=$&start to=$&stop
meas tran cm0_inn avg v(inn) from=$&start to=$&stop
let cm0 = (cm0_inp + cm0_inn) / 2
set cm0 = "$&cm0"

* transmitter common mode at 1.2 V
alter @vtxp[pwl] = positive12
alter @vtxn[pwl] = negative12
op
let cm12_op = (v(inp) + v(inn)) / 2
set cm12_op = "$&cm12_op"
tran 5p $&stop
meas tran cm12_inp avg v(inp) from=$&start to=$&stop
meas tran cm12_inn avg v(inn) from=$&start to=$&stop
let cm12 = (cm12_inp + cm12_inn) / 2
set cm12 = "$&cm12"

* each run's measures stay in its own plot, so they are carried over as variables
let ctle1_input_cm_tx0_v = $cm0
let ctle1_input_cm_tx1v2_v = $cm12
let ctle1_input_cm_shift_mv = 1e3 * abs($cm12 - $cm0)
let ctle1_input_cm_op_shift_mv = 1e3 * abs($cm12_op - $cm0_op)
echo "ctle1_input_cm_tx0_v = $&ctle1_input_cm_tx0_v"
echo "ctle1_input_cm_tx1v2_v = $&ctle1_input_cm_tx1v2_v"
echo "ctle1_input_cm_shift_mv = $&ctle1_input_cm_shift_mv"
echo "ctle1_input_cm_op_shift_mv = $&ctle1_input_cm_op_shift_mv"
.endc
.end
