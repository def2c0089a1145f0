.subckt demux4to8 in0 in1 in2 in3 clk500 clk250
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* earlier word, held for one clk500 period
xhold0 in0 clk500 held0 vdd vss flop
xhold1 in1 clk500 held1 vdd vss flop
xhold2 in2 clk500 held2 vdd vss flop
xhold3 in3 clk500 held3 vdd vss flop

* eight bits on clk250
xout0 held0 clk250 out0 vdd vss flop
xout1 held1 clk250 out1 vdd vss flop
xout2 held2 clk250 out2 vdd vss flop
xout3 held3 clk250 out3 vdd vss flop
xout4 in0 clk250 out4 vdd vss flop
xout5 in1 clk250 out5 vdd vss flop
xout6 in2 clk250 out6 vdd vss flop
xout7 in3 clk250 out7 vdd vss flop

.ends demux4to8
