.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* tail
* wide, the pair empties the integrating nodes within 40 ps at the slow corner
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* input pair
* 0.9 um2 a side, about 6 mV of the offset sigma
xinp intp inp tail vss sg13_lv_nmos w=6u l=0.15u ng=2
xinn intn inn tail vss sg13_lv_nmos w=6u l=0.15u ng=2

* regenerative latch
* nmos-heavy, the fastest regeneration of the slow-corner sweep
xlatnp latp latn intp vss sg13_lv_nmos w=2.5u l=0.13u
xlatnn latn latp intn vss sg13_lv_nmos w=2.5u l=0.13u
xlatpp latp latn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xlatpn latn latp vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* precharge
* small, the low phase leaves 1 ns to recharge
xprelp latp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpreln latn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpreip intp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xprein intn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* The latch nodes reach the sr latch through two inverters. Loaded directly by the
* nands, they saw a load that depended on the stored state, which gave 10 mV of
* hysteresis.
* pmos-heavy to catch the falling node early, threshold still under the common-mode dip
xbufpn1 seth latp vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufpp1 seth latp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xbufnn1 reseth latn vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufnp1 reseth latn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* nmos-heavy, only the falling edge is timed
xbufpn2 setl seth vss vss sg13_lv_nmos w=2u l=0.13u
xbufpp2 setl seth vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbufnn2 resetl reseth vss vss sg13_lv_nmos w=2u l=0.13u
xbufnp2 resetl reseth vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* nand sr latch
* set pmos drives the retimer and the wire
xsrpq q setl vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xsrpb qb resetl vdd vdd sg13_lv_pmos w=2.5u l=0.13u
* feedback pmos only holds the state
xsrpqf q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xsrpbf qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u
* stack, late feedback input on top
xsrnqf q qb srq vss sg13_lv_nmos w=1.5u l=0.13u
xsrnq srq setl vss vss sg13_lv_nmos w=1.5u l=0.13u
xsrnbf qb q srb vss sg13_lv_nmos w=1.5u l=0.13u
xsrnb srb resetl vss vss sg13_lv_nmos w=1.5u l=0.13u

* The other side's first buffer pulls q or qb down directly, so q falls as early as
* it rises instead of waiting for the second nand.
* outruns the 0.4 um feedback pmos
xassistq q reseth vss vss sg13_lv_nmos w=1u l=0.13u
xassistqb qb seth vss vss sg13_lv_nmos w=1u l=0.13u

* trim decode
* sign and its complement from matched small inverters, so both feet see the same gate drive
xsigninvn signb trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsigninvp signb trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsignbufn sign signb vss vss sg13_lv_nmos w=0.3u l=0.13u
xsignbufp sign signb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Positive t (trim5 low) selects the caps on intp, which slows the inp side and raises the
* threshold. A select is pulled high by the pmos on its magnitude bit and low through its
* side's foot. The hold pmos of one side is driven by the other side's select of the same
* bit, so it conducts only while that select is in use, and at code 0 every select on both
* sides is held by the magnitude pmos alone whatever the sign.
* source resistance of every unused select
xselpa0 cp0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselpa1 cp1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselpa2 cp2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselpa3 cp3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselpa4 cp4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselna0 cn0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselna1 cn1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselna2 cn2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselna3 cn3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xselna4 cn4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
* half the strength of the pull-down path, so a sign change always flips the pair
xselpb0 cp0 cn0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpb1 cp1 cn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpb2 cp2 cn2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpb3 cp3 cn3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpb4 cp4 cn4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnb0 cn0 cp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnb1 cn1 cp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnb2 cn2 cp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnb3 cn3 cp3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnb4 cn4 cp4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* holds a selected gate near ground while the channel charge comes back through it
xselpn0 cp0 trim0 footp vss sg13_lv_nmos w=1u l=0.13u
xselpn1 cp1 trim1 footp vss sg13_lv_nmos w=1u l=0.13u
xselpn2 cp2 trim2 footp vss sg13_lv_nmos w=1u l=0.13u
xselpn3 cp3 trim3 footp vss sg13_lv_nmos w=1u l=0.13u
xselpn4 cp4 trim4 footp vss sg13_lv_nmos w=1u l=0.13u
xselnn0 cn0 trim0 footn vss sg13_lv_nmos w=1u l=0.13u
xselnn1 cn1 trim1 footn vss sg13_lv_nmos w=1u l=0.13u
xselnn2 cn2 trim2 footn vss sg13_lv_nmos w=1u l=0.13u
xselnn3 cn3 trim3 footn vss sg13_lv_nmos w=1u l=0.13u
xselnn4 cn4 trim4 footn vss sg13_lv_nmos w=1u l=0.13u
* carries the five selects of its side
xfootp footp signb vss vss sg13_lv_nmos w=4u l=0.13u
xfootn footn sign vss vss sg13_lv_nmos w=4u l=0.13u

* trim caps
* pmos channel and floating source make one unit, binary weights by m
* 0.23 um, the narrowest unit that keeps +-50 mV at ss and -40 C
xcapp0 intp cp0 fp0 vdd sg13_lv_pmos w=0.23u l=0.13u m=1
xcapp1 intp cp1 fp1 vdd sg13_lv_pmos w=0.23u l=0.13u m=2
xcapp2 intp cp2 fp2 vdd sg13_lv_pmos w=0.23u l=0.13u m=4
xcapp3 intp cp3 fp3 vdd sg13_lv_pmos w=0.23u l=0.13u m=8
xcapp4 intp cp4 fp4 vdd sg13_lv_pmos w=0.23u l=0.13u m=16
xcapn0 intn cn0 fn0 vdd sg13_lv_pmos w=0.23u l=0.13u m=1
xcapn1 intn cn1 fn1 vdd sg13_lv_pmos w=0.23u l=0.13u m=2
xcapn2 intn cn2 fn2 vdd sg13_lv_pmos w=0.23u l=0.13u m=4
xcapn3 intn cn3 fn3 vdd sg13_lv_pmos w=0.23u l=0.13u m=8
xcapn4 intn cn4 fn4 vdd sg13_lv_pmos w=0.23u l=0.13u m=16

.ends slicer
