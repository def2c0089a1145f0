.subckt bufferload inp inn vdd vss

* copies the input of cml2cmos on two ring nodes without its current
* the first pair's gates are held inverted with source and drain on vdd, which carries no current,
* and the rest of the load is the buffer's own coupling and gate bias, so it follows the buffer over temperature

* input coupling
xcp inp gp cap_cmim w=8u l=8u ; as the buffer's xcp
xcn inn gn cap_cmim w=8u l=8u ; as the buffer's xcn

* gate bias, as in the buffer
xrbs vdd bs vss rppd w=0.5u l=74u ; as the buffer's xrbs
xpbr bias bias bs bs sg13_lv_pmos w=0.625u l=0.25u ; as the buffer's xpbr
xrbd bias vss vss rppd w=0.5u l=74u ; as the buffer's xrbd
xgbp bias vdd gp vss sg13_lv_nmos w=0.15u l=1u ; as the buffer's xgbp, most of the load's change with temperature
xgbn bias vdd gn vss sg13_lv_nmos w=0.15u l=1u ; as xgbp

* gates of the first pair
xgatep vdd gp vdd vdd sg13_lv_pmos w=2.5u l=0.25u ; the buffer's xp1p, inverted in place of saturated
xgaten vdd gn vdd vdd sg13_lv_pmos w=2.5u l=0.25u ; as xgatep

.ends bufferload
