.subckt lane rxp rxn refp refn iref vdd vss cal band0 band1 fine0 fine1 fine2 fine3
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk250 clk125 ref125 clktrack

* everything but the tracking ring, which is all that the lane bench simulates
xcore rxp rxn refp refn iref vdd vss cal band0 band1 fine0 fine1 fine2 fine3
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk250 clk125 ref125 idac lane_core

* free-running copy of the ring on the same frequency code, for the tracker
* the lane bench measures its supply current in a short run of its own and adds it to the lane's energy
xtrack refp refn idac band0 band1 fine0 fine1 fine2 fine3 clktrack vdd vss trackring

* the tracker's clock tree, as the logic's other clocks in lane_core
clogicclktrack clktrack vss 45f

.ends lane

.subckt lane_core rxp rxn refp refn iref vdd vss cal band0 band1 fine0 fine1 fine2 fine3
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk250 clk125 ref125 idac

xbias iref ictle1 ictle2 irep idac vdd vss bias

xfront rxp rxn sinp sinn cal ictle1 ictle2 vdd vss frontend

xclock refp refn irep idac band0 band1 fine0 fine1 fine2 fine3
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ckref vdd vss clockpath

* clock runs to slicers and retiming
cwireck0 ck0 vss 30f
cwireck1 ck1 vss 30f
cwireck2 ck2 vss 30f
cwireck3 ck3 vss 30f
cwireck4 ck4 vss 30f
cwireck5 ck5 vss 30f
cwireck6 ck6 vss 30f
cwireck7 ck7 vss 30f

* data slicers on 0, 90, 180, 270 degrees, edge slicers between
xdata0 sinp sinn ck0 trim0 trim1 trim2 trim3 trim4 trim5 d0 d0b vdd vss slicer
xdata1 sinp sinn ck2 trim6 trim7 trim8 trim9 trim10 trim11 d1 d1b vdd vss slicer
xdata2 sinp sinn ck4 trim12 trim13 trim14 trim15 trim16 trim17 d2 d2b vdd vss slicer
xdata3 sinp sinn ck6 trim18 trim19 trim20 trim21 trim22 trim23 d3 d3b vdd vss slicer
xedge0 sinp sinn ck1 trim24 trim25 trim26 trim27 trim28 trim29 e0 e0b vdd vss slicer
xedge1 sinp sinn ck3 trim30 trim31 trim32 trim33 trim34 trim35 e1 e1b vdd vss slicer
xedge2 sinp sinn ck5 trim36 trim37 trim38 trim39 trim40 trim41 e2 e2b vdd vss slicer
xedge3 sinp sinn ck7 trim42 trim43 trim44 trim45 trim46 trim47 e3 e3b vdd vss slicer

* slicer outputs to retiming
cwired0 d0 vss 10f
cwired1 d1 vss 10f
cwired2 d2 vss 10f
cwired3 d3 vss 10f
cwiree0 e0 vss 10f
cwiree1 e1 vss 10f
cwiree2 e2 vss 10f
cwiree3 e3 vss 10f

xretime d0 d1 d2 d3 e0 e1 e2 e3
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vdd vss retime

xdemuxdata rd0 rd1 rd2 rd3 clk500 clk250
+ data0 data1 data2 data3 data4 data5 data6 data7 vdd vss demux4to8
xdemuxedge re0 re1 re2 re3 clk500 clk250
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdd vss demux4to8

xdiv250 clkdiv clk250 vdd vss div2
xdiv125 clk250 clk125 vdd vss div2
xrefdiv ckref ref125 vdd vss refdiv

* retimed words to both demultiplexers
cwirerd0 rd0 vss 10f
cwirerd1 rd1 vss 10f
cwirerd2 rd2 vss 10f
cwirerd3 rd3 vss 10f
cwirere0 re0 vss 10f
cwirere1 re1 vss 10f
cwirere2 re2 vss 10f
cwirere3 re3 vss 10f

* clocks between retime, demultiplexers and dividers
cwireclk500 clk500 vss 20f
cwireclkdiv clkdiv vss 10f
cwireclk250 clk250 vss 20f
cwireckref ckref vss 10f

* words to the logic
* 200 um of signal wire each at 0.173 ff/um, the flow platform's signal wire capacitance
cwiredata0 data0 vss 35f
cwiredata1 data1 vss 35f
cwiredata2 data2 vss 35f
cwiredata3 data3 vss 35f
cwiredata4 data4 vss 35f
cwiredata5 data5 vss 35f
cwiredata6 data6 vss 35f
cwiredata7 data7 vss 35f
cwireedge0 edge0 vss 35f
cwireedge1 edge1 vss 35f
cwireedge2 edge2 vss 35f
cwireedge3 edge3 vss 35f
cwireedge4 edge4 vss 35f
cwireedge5 edge5 vss 35f
cwireedge6 edge6 vss 35f
cwireedge7 edge7 vss 35f

* the logic's clock trees
* each tree is taken to start at an sg13g2_buf_16, the largest buffer the tree builder can put at
* a root (17 ff at its input, typical liberty), 200 um away at the platform's 0.145 ff/um of clock
* wire. the register count behind the root (about 40 on clk250, a few hundred on clk125 and ref125)
* does not reach the lane.
clogicclk250 clk250 vss 45f
clogicclk125 clk125 vss 45f
clogicref125 ref125 vss 45f

.ends lane_core
