.subckt div2 clk out vdd vss
xflop state clk next vdd vdd vss sg13g2_dfrbpq_1
xinv next state vdd vss sg13g2_inv_1 ; feedback only
xbuf out state vdd vss sg13g2_buf_4 ; sixteen demux flops, the next divider and the wire
.ends div2
