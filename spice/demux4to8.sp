.subckt demux4to8 in0 in1 in2 in3 clk500 clk250
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* earlier word, held for one clk500 period
* smallest kit flops, reset held at vdd
xhold0 held0 clk500 in0 vdd vdd vss sg13g2_dfrbpq_1
xhold1 held1 clk500 in1 vdd vdd vss sg13g2_dfrbpq_1
xhold2 held2 clk500 in2 vdd vdd vss sg13g2_dfrbpq_1
xhold3 held3 clk500 in3 vdd vdd vss sg13g2_dfrbpq_1

* eight bits on clk250
xout0 out0 clk250 held0 vdd vdd vss sg13g2_dfrbpq_1
xout1 out1 clk250 held1 vdd vdd vss sg13g2_dfrbpq_1
xout2 out2 clk250 held2 vdd vdd vss sg13g2_dfrbpq_1
xout3 out3 clk250 held3 vdd vdd vss sg13g2_dfrbpq_1
xout4 out4 clk250 in0 vdd vdd vss sg13g2_dfrbpq_1
xout5 out5 clk250 in1 vdd vdd vss sg13g2_dfrbpq_1
xout6 out6 clk250 in2 vdd vdd vss sg13g2_dfrbpq_1
xout7 out7 clk250 in3 vdd vdd vss sg13g2_dfrbpq_1

.ends demux4to8
