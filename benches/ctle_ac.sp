ctle_ac: term, ctle1 with calsteer, ctle2 and bias, small signal from the pads to the slicers

* supplies, one a block
vterm vddterm 0 {vdd}
vctle1 vddctle1 0 {vdd}
vctle2 vddctle2 0 {vdd}
vbias vddbias 0 {vdd}
vreference vddref 0 {vdd}
vslicers vddslicers 0 {vdd}
vcal cal 0 0
vclock clock 0 0
vtrim trim 0 0

* transmitter, 50 ohm a side, and the board's ac coupling
vtx tx 0 dc 0 ac 1
etxn txn 0 tx 0 -1
rtxp tx boardp 50
rtxn txn boardn 50
ccouplep boardp rxp 100n
ccouplen boardn rxn 100n

* wire estimates, pad to term
cwirepadp rxp 0 20f
cwirepadn rxn 0 20f

xterm rxp rxn inp inn vddterm 0 term

* a second term on its own, driven differentially, for its pad capacitance and resistance
vpadcheck vddpadcheck 0 {vdd}
vcheckp checksourcep 0 dc 0 ac 0.5
vcheckn checksourcen 0 dc 0 ac -0.5
ccheckp checksourcep checkp 1
ccheckn checksourcen checkn 1
xtermcheck checkp checkn checkinp checkinn vddpadcheck 0 term

* bias, with nmos diodes standing in for the replica's and the dac's
iref vddref reference 50u
xbias reference ictle1 ictle2 irep idac vddbias 0 bias
xreplicadiode irep irep 0 0 sg13_lv_nmos w=6u l=0.5u
xdacdiode idac idac 0 0 sg13_lv_nmos w=6u l=0.5u

xctle1 inp inn midp midn ictle1 source1p source1n tail1p tail1n vddctle1 0 ctle
xcalsteer cal midp midn source1p source1n tail1p tail1n vddctle1 0 calsteer
xctle2 midp midn outp outn ictle2 source2p source2n source2p source2n vddctle2 0 ctle

* wire estimate, ctle1 to ctle2
cwiremidp midp 0 15f
cwiremidn midn 0 15f

* eight slicers, clock held low
xslicer0 outp outn clock trim trim trim trim trim trim q0 qb0 vddslicers 0 slicer
xslicer1 outp outn clock trim trim trim trim trim trim q1 qb1 vddslicers 0 slicer
xslicer2 outp outn clock trim trim trim trim trim trim q2 qb2 vddslicers 0 slicer
xslicer3 outp outn clock trim trim trim trim trim trim q3 qb3 vddslicers 0 slicer
xslicer4 outp outn clock trim trim trim trim trim trim q4 qb4 vddslicers 0 slicer
xslicer5 outp outn clock trim trim trim trim trim trim q5 qb5 vddslicers 0 slicer
xslicer6 outp outn clock trim trim trim trim trim trim q6 qb6 vddslicers 0 slicer
xslicer7 outp outn clock trim trim trim trim trim trim q7 qb7 vddslicers 0 slicer

* wire estimate, ctle2 to the slicers
cwireoutp outp 0 30f
cwireoutn outn 0 30f

.control
set num_threads=1
op

let vcm_v = v(xterm.vcm)
let ctle1_out_cm_v = (v(midp) + v(midn)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
let term_ma = -i(vterm) * 1e3
let ctle1_ma = -i(vctle1) * 1e3
let ctle2_ma = -i(vctle2) * 1e3
let bias_ma = -i(vbias) * 1e3
let supply_ma = term_ma + ctle1_ma + ctle2_ma + bias_ma
echo "vcm_v = $&vcm_v"
echo "ctle1_out_cm_v = $&ctle1_out_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "term_ma = $&term_ma"
echo "ctle1_ma = $&ctle1_ma"
echo "ctle2_ma = $&ctle2_ma"
echo "bias_ma = $&bias_ma"
echo "supply_ma = $&supply_ma"

* bias outputs: current and saturation margin into their diodes
let ictle1_ua = @n.xbias.xoutctle1.nsg13_lv_pmos[ids] * 1e6
let ictle2_ua = @n.xbias.xoutctle2.nsg13_lv_pmos[ids] * 1e6
let irep_ua = @n.xbias.xoutrep.nsg13_lv_pmos[ids] * 1e6
let idac_ua = @n.xbias.xoutdac.nsg13_lv_pmos[ids] * 1e6
let margin1 = @n.xbias.xoutctle1.nsg13_lv_pmos[vds] - @n.xbias.xoutctle1.nsg13_lv_pmos[vdss]
let margin2 = @n.xbias.xoutctle2.nsg13_lv_pmos[vds] - @n.xbias.xoutctle2.nsg13_lv_pmos[vdss]
let margin3 = @n.xbias.xoutrep.nsg13_lv_pmos[vds] - @n.xbias.xoutrep.nsg13_lv_pmos[vdss]
let margin4 = @n.xbias.xoutdac.nsg13_lv_pmos[vds] - @n.xbias.xoutdac.nsg13_lv_pmos[vdss]
let bias_margin_mv = 1e3 * min(min(margin1, margin2), min(margin3, margin4))
echo "ictle1_ua = $&ictle1_ua"
echo "ictle2_ua = $&ictle2_ua"
echo "irep_ua = $&irep_ua"
echo "idac_ua = $&idac_ua"
echo "bias_margin_mv = $&bias_margin_mv"

* tail currents
let ctle1_tail_ma = (@n.xctle1.xtailp.nsg13_lv_nmos[ids] + @n.xctle1.xtailn.nsg13_lv_nmos[ids]) * 1e3
let ctle2_tail_ma = (@n.xctle2.xtailp.nsg13_lv_nmos[ids] + @n.xctle2.xtailn.nsg13_lv_nmos[ids]) * 1e3
echo "ctle1_tail_ma = $&ctle1_tail_ma"
echo "ctle2_tail_ma = $&ctle2_tail_ma"

* tails' drain voltage above saturation
let tail1 = @n.xctle1.xtailp.nsg13_lv_nmos[vds] - @n.xctle1.xtailp.nsg13_lv_nmos[vdss]
let tail2 = @n.xctle2.xtailp.nsg13_lv_nmos[vds] - @n.xctle2.xtailp.nsg13_lv_nmos[vdss]
let ctle1_tail_margin_mv = 1e3 * tail1
let ctle2_tail_margin_mv = 1e3 * tail2
echo "ctle1_tail_margin_mv = $&ctle1_tail_margin_mv"
echo "ctle2_tail_margin_mv = $&ctle2_tail_margin_mv"

ac dec 50 1e6 2e10
let gain = db((v(outp) - v(outn)) / (v(rxp) - v(rxn)))
let stage1 = db((v(midp) - v(midn)) / (v(inp) - v(inn)))
let stage2 = db((v(outp) - v(outn)) / (v(midp) - v(midn)))
meas ac dc_gain_db find gain at=1e6
meas ac peak_gain_db max gain
meas ac peak_freq_hz max_at gain
meas ac gain_1ghz_db find gain at=1e9
meas ac ctle1_dc_gain_db find stage1 at=1e6
meas ac ctle1_peak_gain_db max stage1
meas ac ctle2_dc_gain_db find stage2 at=1e6
meas ac ctle2_peak_gain_db max stage2
let peak_freq_ghz = peak_freq_hz / 1e9
let boost_1ghz_db = gain_1ghz_db - dc_gain_db
let ctle1_peaking_db = ctle1_peak_gain_db - ctle1_dc_gain_db
let ctle2_peaking_db = ctle2_peak_gain_db - ctle2_dc_gain_db
echo "peak_freq_ghz = $&peak_freq_ghz"
echo "boost_1ghz_db = $&boost_1ghz_db"
echo "ctle1_peaking_db = $&ctle1_peaking_db"
echo "ctle2_peaking_db = $&ctle2_peaking_db"

* pad admittance, one side against the virtual ground of vcm
let padadmittance = -i(vcheckp) / v(checkp)
let padconductance = real(padadmittance)
let padsusceptance = imag(padadmittance)
meas ac pad_real_1ghz find padconductance at=1e9
meas ac pad_imag_1ghz find padsusceptance at=1e9
let pad_cap_ff = 1e15 * pad_imag_1ghz / (2 * pi * 1e9)
let termination_ohm = 2 / pad_real_1ghz
echo "pad_cap_ff = $&pad_cap_ff"
echo "termination_ohm = $&termination_ohm"

* stage responses for the zero and pole fit
ac lin 800 5e6 4e9
let ctle1_h = (v(midp) - v(midn)) / (v(inp) - v(inn))
let ctle2_h = (v(outp) - v(outn)) / (v(midp) - v(midn))
wrdata ctle1_response.txt ctle1_h
wrdata ctle2_response.txt ctle2_h
.endc
.end
