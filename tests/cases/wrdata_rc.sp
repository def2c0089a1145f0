wrdata reader case, written to wrdata_rc.txt beside this deck (ngspice -b wrdata_rc.sp)
v1 in 0 pwl(0 0 100p 0 200p 1.2)
r1 in out 1k
c1 out 0 100f
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20p 200p
linearize v(in) v(out) i(v1)
wrdata wrdata_rc.txt v(in) v(out) i(v1)
.endc
.end
