.subckt retime d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vdd vss

* phase buffers
* every phase gets the same input inverter, used or not, so the eight cml2cmos outputs carry
* equal loads and the slicer clocks keep their spacing.
xnin0 mid0 ck0 vss vss sg13_lv_nmos w=0.64u l=0.13u ; input as the sg13g2_buf_2 it replaces, so the cml2cmos load is unchanged
xpin0 mid0 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin0
xnout0 clk500 mid0 vss vss sg13_lv_nmos w=1.5u l=0.13u ; eight demux flops and 20 ff of wire
xpout0 clk500 mid0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 1.6x nmos
xnin1 spare1 ck1 vss vss sg13_lv_nmos w=0.64u l=0.13u ; load dummy
xpin1 spare1 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; load dummy
xnin2 mid2 ck2 vss vss sg13_lv_nmos w=0.64u l=0.13u ; as xnin0
xpin2 mid2 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin0
xnout2 late mid2 vss vss sg13_lv_nmos w=1.5u l=0.13u ; the eight second-stage flops, as clk500
xpout2 late mid2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 1.6x nmos
xnin3 spare3 ck3 vss vss sg13_lv_nmos w=0.64u l=0.13u ; load dummy
xpin3 spare3 ck3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; load dummy
xnin4 spare4 ck4 vss vss sg13_lv_nmos w=0.64u l=0.13u ; load dummy
xpin4 spare4 ck4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; load dummy
xnin5 mid5 ck5 vss vss sg13_lv_nmos w=0.64u l=0.13u ; as xnin0
xpin5 mid5 ck5 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin0
xnout5 clkdiv mid5 vss vss sg13_lv_nmos w=1.5u l=0.13u ; the divider's clock, same delay as the other phases
xpout5 clkdiv mid5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 1.6x nmos
xnin6 mid6 ck6 vss vss sg13_lv_nmos w=0.64u l=0.13u ; as xnin0
xpin6 mid6 ck6 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin0
xnout6 early mid6 vss vss sg13_lv_nmos w=1.5u l=0.13u ; the four first-stage flops, same delay as the other phases
xpout6 early mid6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 1.6x nmos
xnin7 spare7 ck7 vss vss sg13_lv_nmos w=0.64u l=0.13u ; load dummy
xpin7 spare7 ck7 vdd vdd sg13_lv_pmos w=1u l=0.13u ; load dummy

* first half of the word on ck6
xfd0 d0 early hd0 vdd vss flop
xfe0 e0 early he0 vdd vss flop
xfd1 d1 early hd1 vdd vss flop
xfe1 e1 early he1 vdd vss flop

* whole word on ck2
xrd0 hd0 late rd0 vdd vss flop
xre0 he0 late re0 vdd vss flop
xrd1 hd1 late rd1 vdd vss flop
xre1 he1 late re1 vdd vss flop
xrd2 d2 late rd2 vdd vss flop
xre2 e2 late re2 vdd vss flop
xrd3 d3 late rd3 vdd vss flop
xre3 e3 late re3 vdd vss flop

.ends retime
