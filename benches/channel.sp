channel insertion loss and crosstalk at 1 GHz
.include $ROOT/channel/channel.sp

* victim launched
xthru thru_vtxp thru_vtxn thru_vrxp thru_vrxn thru_ntxp thru_ntxn thru_ftxp thru_ftxn channel
vthrup thru_srcp 0 dc 0 ac 0.5
vthrun thru_srcn 0 dc 0 ac 0.5 180
rthru1 thru_srcp thru_vtxp 50
rthru2 thru_srcn thru_vtxn 50
rthru3 thru_vrxp 0 50
rthru4 thru_vrxn 0 50
rthru5 thru_ntxp 0 50
rthru6 thru_ntxn 0 50
rthru7 thru_ftxp 0 50
rthru8 thru_ftxn 0 50

* near-end aggressor launched
xnext next_vtxp next_vtxn next_vrxp next_vrxn next_ntxp next_ntxn next_ftxp next_ftxn channel
vnextp next_srcp 0 dc 0 ac 0.5
vnextn next_srcn 0 dc 0 ac 0.5 180
rnext1 next_vtxp 0 50
rnext2 next_vtxn 0 50
rnext3 next_vrxp 0 50
rnext4 next_vrxn 0 50
rnext5 next_srcp next_ntxp 50
rnext6 next_srcn next_ntxn 50
rnext7 next_ftxp 0 50
rnext8 next_ftxn 0 50

* far-end aggressor launched
xfext fext_vtxp fext_vtxn fext_vrxp fext_vrxn fext_ntxp fext_ntxn fext_ftxp fext_ftxn channel
vfextp fext_srcp 0 dc 0 ac 0.5
vfextn fext_srcn 0 dc 0 ac 0.5 180
rfext1 fext_vtxp 0 50
rfext2 fext_vtxn 0 50
rfext3 fext_vrxp 0 50
rfext4 fext_vrxn 0 50
rfext5 fext_ntxp 0 50
rfext6 fext_ntxn 0 50
rfext7 fext_srcp fext_ftxp 50
rfext8 fext_srcn fext_ftxn 50

.control
set num_threads=1
ac lin 1 1e9 1e9

* the sources' 1 V differential open-circuit voltage launches a 0.5 V incident wave
let loss_db = -db(2 * (v(thru_vrxp) - v(thru_vrxn)))
let next_db = -db(2 * (v(next_vrxp) - v(next_vrxn)))
let fext_db = -db(2 * (v(fext_vrxp) - v(fext_vrxn)))
echo "loss_db = $&loss_db"
echo "next_db = $&next_db"
echo "fext_db = $&fext_db"
.endc
.end
