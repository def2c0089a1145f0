.subckt refdiv clk out vdd vss

* two-bit johnson counter
* every one of its four states lies on the count, so it needs no reset
xfirst first clk firstin vdd vdd vss sg13g2_dfrbpq_1
xsecond second clk first vdd vdd vss sg13g2_dfrbpq_1
xinv firstin second vdd vss sg13g2_inv_1 ; feedback only
xbuf out second vdd vss sg13g2_buf_2 ; one counter input in the logic and its wire

.ends refdiv
