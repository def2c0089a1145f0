.subckt div2 clk out vdd vss

* the flop is static, with clocked feedback in both latches. a dynamic flop in this loop left the
* lane's operating point unsolved at ss, while this one needs no reset and no initial condition.

* local clock
xnclock clockb clk vss vss sg13_lv_nmos w=0.4u l=0.13u ; quick against its four gates, so the clock overlap stays short
xpclock clockb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 1.5x nmos

* master, open while clk is low, master = not next
xpmaster masterup next vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clocked inverter, 1.7x its nmos
xpmasterclock master clk masterup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpmaster
xnmasterclock master clockb masterdown vss sg13_lv_nmos w=0.3u l=0.13u ; smallest even width of the clocked inverters
xnmaster masterdown next vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnmasterclock
xnmasterb masterb master vss vss sg13_lv_nmos w=0.2u l=0.13u ; feedback only
xpmasterb masterb master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback only
xpmasterkeep keepup masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds master while clk is high
xpmasterkeepclock master clockb keepup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpmasterkeep
xnmasterkeepclock master clk keepdown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpmasterkeep
xnmasterkeep keepdown masterb vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpmasterkeep

* slave, open while clk is high, state = not master
* the slave takes master directly, so neither clock overlap lets data race through both latches
xpslave slaveup master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpmaster
xpslaveclock state clockb slaveup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpmaster
xnslaveclock state clk slavedown vss sg13_lv_nmos w=0.3u l=0.13u ; as xnmasterclock
xnslave slavedown master vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnmasterclock
xnnext next state vss vss sg13_lv_nmos w=0.3u l=0.13u ; the divider's own inversion, drives the master, the keeper and the buffer
xpnext next state vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; 1.7x nmos
xpslavekeep holdup next vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds state while clk is low
xpslavekeepclock state clk holdup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpslavekeep
xnslavekeepclock state clockb holddown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpslavekeep
xnslavekeep holddown next vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpslavekeep

* output buffer
xnpre ready next vss vss sg13_lv_nmos w=1u l=0.13u ; fanout of about 4 into the output stage
xppre ready next vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; 1.6x nmos
xnout out ready vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; edges near 200 ps (10 to 90 %) at ss into about 130 ff of flop clocks, wire and the logic's clock root
xpout out ready vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 ; 1.6x nmos

.ends div2
