.subckt flop d clk q vdd vss

* y and qb are dynamic for part of each cycle, so this flop needs a running clock. the
* dividers carry static flops of their own, because a divider loop of these left the lane's
* operating point unsolved.

* input stage, x is the inverse of d while clk is low
xpdata stack d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair sets the setup time, 70 ps at ss
xpclock x clk stack vdd sg13_lv_pmos w=0.6u l=0.13u ; as xpdata
xndata x d vss vss sg13_lv_nmos w=0.3u l=0.13u ; alone it outruns the pmos pair, and a smaller d load suits the slicer

* precharged stage, y evaluates on the rising edge
xpcharge y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; refills y within a 1 ns low phase at ss
xnx y x foot vss sg13_lv_nmos w=0.6u l=0.13u ; y falls ahead of the output stage, which keeps q's glitch under 0.2 v
xnfoot foot clk vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnx

* output stage, qb is held while clk is low
xpout qb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; raises qb into the output inverter, the slower clock-to-q edge
xnclock qb clk tail vss sg13_lv_nmos w=0.6u l=0.13u ; series pair about as strong as xpout
xntail tail y vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnclock

* output inverter
xnq q qb vss vss sg13_lv_nmos w=1u l=0.13u ; 45 ff of output wire and logic in 280 ps clock to q at ss
xpq q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; 1.6x nmos for equal edges

.ends flop
