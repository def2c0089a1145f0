.subckt refdiv clk out vdd vss

* two-bit johnson counter
* every one of its four states lies on the count, so it needs no reset. both flops are static,
* with clocked feedback as in div2, because a dynamic flop in this loop leaves the operating point unsolved.

* local clock, shared by both flops
xnclock clockb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ; quick against its eight gates, so the clock overlap stays short
xpclock clockb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; 1.6x nmos

* first flop, first = not second taken on the rising edge
xpfirstmaster firstmasterup secondb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clocked inverter, 1.7x its nmos
xpfirstmasterclock firstmaster clk firstmasterup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xnfirstmasterclock firstmaster clockb firstmasterdown vss sg13_lv_nmos w=0.3u l=0.13u ; smallest even width of the clocked inverters
xnfirstmaster firstmasterdown secondb vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnfirstmasterb firstmasterb firstmaster vss vss sg13_lv_nmos w=0.2u l=0.13u ; feedback only
xpfirstmasterb firstmasterb firstmaster vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback only
xpfirstkeep firstkeepup firstmasterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the master while clk is high
xpfirstkeepclock firstmaster clockb firstkeepup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirstkeep
xnfirstkeepclock firstmaster clk firstkeepdown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirstkeep
xnfirstkeep firstkeepdown firstmasterb vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirstkeep
xpfirstslave firstslaveup firstmaster vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xpfirstslaveclock first clockb firstslaveup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xnfirstslaveclock first clk firstslavedown vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnfirstslave firstslavedown firstmaster vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnfirstb firstb first vss vss sg13_lv_nmos w=0.2u l=0.13u ; feedback only
xpfirstb firstb first vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback only
xpfirsthold firstholdup firstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds first while clk is low
xpfirstholdclock first clk firstholdup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirsthold
xnfirstholdclock first clockb firstholddown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirsthold
xnfirsthold firstholddown firstb vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirsthold

* second flop, second = first taken on the rising edge
* the second master takes first itself, so no clock overlap lets a change of first race through.
* the count's inversion, secondb, feeds the first master through one more gate, which keeps its
* change behind the fall of clockb.
xpsecondmaster secondmasterup first vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xpsecondmasterclock secondmaster clk secondmasterup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xnsecondmasterclock secondmaster clockb secondmasterdown vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnsecondmaster secondmasterdown first vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnsecondmasterb secondmasterb secondmaster vss vss sg13_lv_nmos w=0.2u l=0.13u ; feedback only
xpsecondmasterb secondmasterb secondmaster vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback only
xpsecondkeep secondkeepup secondmasterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirstkeep
xpsecondkeepclock secondmaster clockb secondkeepup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirstkeep
xnsecondkeepclock secondmaster clk secondkeepdown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirstkeep
xnsecondkeep secondkeepdown secondmasterb vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirstkeep
xpsecondslave secondslaveup secondmaster vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xpsecondslaveclock second clockb secondslaveup vdd sg13_lv_pmos w=0.5u l=0.13u ; as xpfirstmaster
xnsecondslaveclock second clk secondslavedown vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnsecondslave secondslavedown secondmaster vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xnfirstmasterclock
xnsecondb secondb second vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives the first master, this keeper and the buffer
xpsecondb secondb second vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; 1.7x nmos
xpsecondhold secondholdup secondb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirsthold
xpsecondholdclock second clk secondholdup vdd sg13_lv_pmos w=0.3u l=0.13u ; as xpfirsthold
xnsecondholdclock second clockb secondholddown vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirsthold
xnsecondhold secondholddown secondb vss vss sg13_lv_nmos w=0.2u l=0.13u ; as xpfirsthold

* output buffer
xnpre ready secondb vss vss sg13_lv_nmos w=0.5u l=0.13u ; fanout of about 4 into the output stage
xppre ready secondb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; 1.6x nmos
xnout out ready vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; about 55 ff of wire and the logic's clock root
xpout out ready vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; 1.6x nmos

.ends refdiv
