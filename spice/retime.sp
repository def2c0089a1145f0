.subckt retime d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vdd vss

* phase buffers
* every phase gets one buf_2 even where its output is unused, so the eight cml2cmos
* outputs carry equal loads and the slicer clocks keep their spacing
xbuf0 clk500 ck0 vdd vss sg13g2_buf_2 ; drives eight demux flops and the wire between blocks
xbuf1 spare1 ck1 vdd vss sg13g2_buf_2 ; load dummy
xbuf2 late ck2 vdd vss sg13g2_buf_2 ; drives the eight output flops
xbuf3 spare3 ck3 vdd vss sg13g2_buf_2 ; load dummy
xbuf4 spare4 ck4 vdd vss sg13g2_buf_2 ; load dummy
xbuf5 clkdiv ck5 vdd vss sg13g2_buf_2 ; drives the 500 to 250 mhz divider
xbuf6 early ck6 vdd vss sg13g2_buf_2 ; drives the four first-half flops
xbuf7 spare7 ck7 vdd vss sg13g2_buf_2 ; load dummy

* first half of the word on ck6
* smallest kit flops throughout, each drives one flop input and a short wire, reset held at vdd
xfd0 hd0 early d0 vdd vdd vss sg13g2_dfrbpq_1
xfe0 he0 early e0 vdd vdd vss sg13g2_dfrbpq_1
xfd1 hd1 early d1 vdd vdd vss sg13g2_dfrbpq_1
xfe1 he1 early e1 vdd vdd vss sg13g2_dfrbpq_1

* whole word on ck2
xrd0 rd0 late hd0 vdd vdd vss sg13g2_dfrbpq_1
xre0 re0 late he0 vdd vdd vss sg13g2_dfrbpq_1
xrd1 rd1 late hd1 vdd vdd vss sg13g2_dfrbpq_1
xre1 re1 late he1 vdd vdd vss sg13g2_dfrbpq_1
xrd2 rd2 late d2 vdd vdd vss sg13g2_dfrbpq_1
xre2 re2 late e2 vdd vdd vss sg13g2_dfrbpq_1
xrd3 rd3 late d3 vdd vdd vss sg13g2_dfrbpq_1
xre3 re3 late e3 vdd vdd vss sg13g2_dfrbpq_1

.ends retime
